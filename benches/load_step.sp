rolvo load step, 1 -> 10 -> 1 -> 0.2 mA with 1 us edges
.include ../circuits/rolvo.spice
.include fixture.inc
.include regulating.inc

.param vt=8 rz=3 dcstart=1

* SUPPLY AND PINS
Vin vin 0 PWL(0 {vdd*dcstart} 10u {vdd})
Xref vin 0 vref reference
Xcodes vin 0 vt0 vt1 vt2 vt3 rz0 rz1 rz2 code_pins vt={vt} rz={rz}
XDUT vin 0 vref vout vt0 vt1 vt2 vt3 rz0 rz1 rz2 rrep rolvo

* LOAD
* Off until t0, 20 us into a DC start or 100 us after a power-up, then 40 us
* plateaus; the record starts 1 us before t0.
.param t0={dcstart ? 20u : 100u}
Xcl vout 0 load_200p
Iload vout 0 PWL(0 0 {t0 - 1u} 0 {t0} 1m {t0 + 41u} 1m {t0 + 42u} 10m {t0 + 82u} 10m
+ {t0 + 83u} 1m {t0 + 123u} 1m {t0 + 124u} 0.2m {t0 + 164u} 0.2m)
.csparam tstop={t0 + 164u}
.csparam tstart={t0 - 1u}

.control
set wr_singlescale
set wr_vecnames
optran 1 0 1 10n 2u 1u
save v(vin) v(vout) @iload[current] v(xdut.gate) v(xdut.xcore.nbias) v(dcop)
tran 10n $&tstop $&tstart 50n
let regulating = v(dcop)[0] gt 0.5 and abs(v(vout)[0] - 1.2) lt 0.05 and v(vin)[0] - v(xdut.gate)[0] gt 0.1 and v(xdut.xcore.nbias)[0] gt 0.35
if regulating eq 0
  echo The DC start is not regulating: the die powers up instead.
  alterparam dcstart=0
  reset
  tran 10n $&tstop $&tstart 50n
end
let iload = @iload[current]
let vout = v(vout)
wrdata load_step.dat vout iload
.endc
.end
