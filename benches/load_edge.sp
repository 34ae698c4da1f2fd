rolvo load step 10 -> 0.2 -> 10 mA with {edge} edges
.include ../circuits/rolvo.spice
.include fixture.inc
.include regulating.inc

.param vt=8 rz=3 edge=100n dcstart=1

Vin vin 0 PWL(0 {vdd*dcstart} 10u {vdd})
Xref vin 0 vref reference
Xcodes vin 0 vt0 vt1 vt2 vt3 rz0 rz1 rz2 code_pins vt={vt} rz={rz}
XDUT vin 0 vref vout vt0 vt1 vt2 vt3 rz0 rz1 rz2 rrep rolvo

* LOAD
* Off until t0, 20 us into a DC start or 100 us after a power-up, then 10 mA
* and 20 us plateaus. The record starts 5 us after t0.
.param t0={dcstart ? 20u : 100u}
Xcl vout 0 load_200p
Iload vout 0 PWL(0 0 {t0 - 1u} 0 {t0} 10m {t0 + 20u} 10m {t0 + 20u + edge} 0.2m {t0 + 40u} 0.2m
+ {t0 + 40u + edge} 10m {t0 + 60u} 10m)
.csparam tstop={t0 + 60u}
.csparam tstart={t0 + 5u}

.control
set wr_singlescale
set wr_vecnames
optran 1 0 1 10n 2u 1u
save v(vin) v(vout) @iload[current] v(xdut.gate) v(xdut.xcore.nbias) v(dcop)
tran 10n $&tstop $&tstart 20n
let regulating = v(dcop)[0] gt 0.5 and abs(v(vout)[0] - 1.2) lt 0.05 and v(vin)[0] - v(xdut.gate)[0] gt 0.1 and v(xdut.xcore.nbias)[0] gt 0.35
if regulating eq 0
  echo The DC start is not regulating: the die powers up instead.
  alterparam dcstart=0
  reset
  tran 10n $&tstop $&tstart 20n
end
let iload = @iload[current]
let vout = v(vout)
wrdata load_edge.dat vout iload
.endc
.end
