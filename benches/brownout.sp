rolvo brown-out, VIN from 3.3 V down to {dip} for {hold} and back in 1 us, at {iload}
.include ../circuits/rolvo.spice
.include fixture.inc
.include regulating.inc

.param vt=8 rz=3 dip=1.0 hold=10u iload=1m tail=110u dcstart=1

* Dips to 0.4 V stop the bias at every corner; at 1.0 V it keeps at least
* 60 % of its current, and at 1.3 V all of it while the output at 10 mA can no
* longer regulate. Every dip starts from and returns to 3.3 V, the largest step.
* The fall starts 25 us into a DC start, or at 100 us after a power-up.
.param vtop=3.3
.param t0={dcstart ? 25u : 100u}
Vin vin 0 PWL(0 {vtop*dcstart} 10u {vtop} {t0} {vtop} {t0 + 1u} {dip} {t0 + 1u + hold} {dip}
+ {t0 + 2u + hold} {vtop} {t0 + 2u + hold + tail} {vtop})
Xref vin 0 vref reference
Xcodes vin 0 vt0 vt1 vt2 vt3 rz0 rz1 rz2 code_pins vt={vt} rz={rz}
XDUT vin 0 vref vout vt0 vt1 vt2 vt3 rz0 rz1 rz2 rrep rolvo
Xcl vout 0 load_200p
Rload vout 0 {1.2/iload}

* The record starts 10 us before the fall and runs tail past the return:
* 110 us, longer than the start-up row allows, for any dip that may re-arm,
* and 20 us for the dips that are only ridden through, whose output is back
* within 2 % about 1 us after the return. Steps reach 100 ns, as in the
* dropout and start-up decks. With 50 ns steps and 150 us after the return,
* no figure moved by more than 0.4 mV or 0.03 us.
.csparam tstop={t0 + 2u + hold + tail}
.csparam tstart={t0 - 10u}

.control
set wr_singlescale
set wr_vecnames
optran 1 0 1 10n 2u 1u
save v(vin) v(vout) v(xdut.gate) v(xdut.xcore.nbias) v(dcop)
tran 10n $&tstop $&tstart 100n
let regulating = v(dcop)[0] gt 0.5 and abs(v(vout)[0] - 1.2) lt 0.05 and v(vin)[0] - v(xdut.gate)[0] gt 0.1 and v(xdut.xcore.nbias)[0] gt 0.35
if regulating eq 0
  echo The DC start is not regulating: the die powers up instead.
  alterparam dcstart=0
  reset
  tran 10n $&tstop $&tstart 100n
end
let vin = v(vin)
let vout = v(vout)
wrdata brownout.dat vin vout
.endc
.end
