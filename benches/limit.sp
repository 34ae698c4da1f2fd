rolvo current limit at VIN 1.6 V, load ramped up from 10 mA
.include ../circuits/rolvo.spice
.include fixture.inc
.include regulating.inc

.param vt=8 rz=3 dcstart=1

* The input sits at the bottom of its range whatever the corner's vdd, where
* the pass device has the least drive to spare.
Vin vin 0 PWL(0 {1.6*dcstart} 10u 1.6)
Xref vin 0 vref reference
Xcodes vin 0 vt0 vt1 vt2 vt3 rz0 rz1 rz2 code_pins vt={vt} rz={rz}
XDUT vin 0 vref vout vt0 vt1 vt2 vt3 rz0 rz1 rz2 rrep rolvo
Xcl vout 0 load_200p

* LOAD
* 1 mA at the start, 10 mA from 15 us before t0, then 1 mA/us up to 60 mA from
* t0, 30 us into a DC start or at 90 us after a power-up. The sink fades below
* 0.2 V, as the dropout bench's does.
.param t0={dcstart ? 30u : 90u}
Vramp ramp 0 PWL(0 1m {t0 - 20u} 1m {t0 - 15u} 10m {t0} 10m {t0 + 50u} 60m)
Bsink vout 0 I = V(ramp) * min(max(V(vout), 0) / 0.2, 1)
.csparam tstop={t0 + 50u}
.csparam tstart={t0 - 10u}

.control
set wr_singlescale
set wr_vecnames
optran 1 0 1 10n 2u 1u
save v(vin) v(vout) v(ramp) v(xdut.gate) v(xdut.xcore.nbias) v(dcop)
tran 10n $&tstop $&tstart 100n
let regulating = v(dcop)[0] gt 0.5 and abs(v(vout)[0] - 1.2) lt 0.05 and v(vin)[0] - v(xdut.gate)[0] gt 0.1 and v(xdut.xcore.nbias)[0] gt 0.35
if regulating eq 0
  echo The DC start is not regulating: the die powers up instead.
  alterparam dcstart=0
  reset
  tran 10n $&tstop $&tstart 100n
end
let iload = v(ramp)
let vout = v(vout)
wrdata limit.dat iload vout
.endc
.end
