rolvo line steps, VIN between 1.6 and 3.3 V with 1 us edges while regulating
.include ../circuits/rolvo.spice
.include fixture.inc
.include regulating.inc

.param vt=8 rz=3 iload=1m dcstart=1

* Settle at 1.6 V, then, counted from t0 (35 us into a DC start, or 100 us
* after a power-up): a rise at t0, a fall 50 us later, a rise 50 us after the
* fall, a fall at t0 + 150 us with a rise 1 us after it, and a slow fall of
* 34 us from t0 + 200 us (0.05 V/us, under the pull-down's dead zone) with a
* rise 20 us after it. Each edge also follows the other kind.
.param t0={dcstart ? 35u : 100u}
Vin vin 0 PWL(0 {1.6*dcstart} 10u 1.6 {t0} 1.6 {t0 + 1u} 3.3 {t0 + 50u} 3.3 {t0 + 51u} 1.6
+ {t0 + 100u} 1.6 {t0 + 101u} 3.3 {t0 + 150u} 3.3 {t0 + 151u} 1.6 {t0 + 152u} 1.6 {t0 + 153u} 3.3
+ {t0 + 200u} 3.3 {t0 + 234u} 1.6 {t0 + 254u} 1.6 {t0 + 255u} 3.3 {t0 + 300u} 3.3)
Xref vin 0 vref reference
Xcodes vin 0 vt0 vt1 vt2 vt3 rz0 rz1 rz2 code_pins vt={vt} rz={rz}
XDUT vin 0 vref vout vt0 vt1 vt2 vt3 rz0 rz1 rz2 rrep rolvo
Xcl vout 0 load_200p
Rload vout 0 {1.2/iload}

* Steps of up to 50 ns: against 20 ns, no figure of the three corners moved
* by more than 0.4 mV, for half the CPU. The record starts 20 us before t0.
.csparam tstop={t0 + 300u}
.csparam tstart={t0 - 20u}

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
wrdata line_step.dat vin vout
.endc
.end
