rolvo brown-out, VIN from 3.3 V down to {dip} for {hold} and back in 1 us, at {iload}
.include ../circuits/rolvo.spice
.include fixture.inc

.param vt=8 rz=3 dip=1.0 hold=10u iload=1m tail=110u

* Dips to 0.4 V stop the bias at every corner; at 1.0 V it keeps at least
* 60 % of its current, and at 1.3 V all of it while the output at 10 mA can no
* longer regulate. Every dip starts from and returns to 3.3 V, the largest step.
.param vtop=3.3
Vin vin 0 PWL(0 0 10u {vtop} 100u {vtop} 101u {dip} {101u + hold} {dip} {102u + hold} {vtop} {102u + hold + tail} {vtop})
Xref vin 0 vref reference
Xcodes vin 0 vt0 vt1 vt2 vt3 rz0 rz1 rz2 code_pins vt={vt} rz={rz}
XDUT vin 0 vref vout vt0 vt1 vt2 vt3 rz0 rz1 rz2 rrep rolvo
Xcl vout 0 load_200p
Rload vout 0 {1.2/iload}

* The record starts at 90 us and runs tail past the return: 110 us, longer
* than the start-up row allows, for any dip that may re-arm, and 20 us for
* the dips that are only ridden through, whose output is back within 2 %
* about 1 us after the return. Steps reach 100 ns, as in the dropout and
* start-up decks. With 50 ns steps and 150 us after the return, no figure
* moved by more than 0.4 mV or 0.03 us.
.csparam tstop={102u + hold + tail}

.control
set wr_singlescale
set wr_vecnames
save v(vin) v(vout)
tran 10n $&tstop 90u 100n
let vin = v(vin)
let vout = v(vout)
wrdata brownout.dat vin vout
.endc
.end
