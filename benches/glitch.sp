rolvo input glitch, VIN from 1.6 to 1.3 V for 2 us with 0.5 us edges, at {iload}
.include ../circuits/rolvo.spice
.include fixture.inc
.include regulating.inc

.param vt=8 rz=3 iload=10m dcstart=1

* 1.3 V lies above the re-arm, so the output rides the dip in dropout. The dip
* starts 20 us into a DC start, or at 90 us after a power-up.
.param t0={dcstart ? 20u : 90u}
Vin vin 0 PWL(0 {1.6*dcstart} 10u 1.6 {t0} 1.6 {t0 + 0.5u} 1.3 {t0 + 2.5u} 1.3 {t0 + 3u} 1.6)
Xref vin 0 vref reference
Xcodes vin 0 vt0 vt1 vt2 vt3 rz0 rz1 rz2 code_pins vt={vt} rz={rz}
XDUT vin 0 vref vout vt0 vt1 vt2 vt3 rz0 rz1 rz2 rrep rolvo
Xcl vout 0 load_200p
Rload vout 0 {1.2/iload}

* Steps of up to 50 ns: against 20 ns, no figure of the three corners moved
* by more than 0.1 mV.
.csparam tstop={t0 + 20u}
.csparam tstart={t0 - 5u}

.control
set wr_singlescale
set wr_vecnames
optran 1 0 1 10n 2u 1u
save v(vin) v(vout) v(xdut.gate) v(xdut.xcore.nbias) v(dcop)
tran 10n $&tstop $&tstart 50n
let regulating = v(dcop)[0] gt 0.5 and abs(v(vout)[0] - 1.2) lt 0.05 and v(vin)[0] - v(xdut.gate)[0] gt 0.1 and v(xdut.xcore.nbias)[0] gt 0.35
if regulating eq 0
  echo The DC start is not regulating: the die powers up instead.
  alterparam dcstart=0
  reset
  tran 10n $&tstop $&tstart 50n
end
let vin = v(vin)
let vout = v(vout)
wrdata glitch.dat vin vout
.endc
.end
