rolvo line steps, VIN between 1.6 and 3.3 V with 1 us edges while regulating
.include ../circuits/rolvo.spice
.include fixture.inc

.param vt=8 rz=3 iload=1m

* Settle at 1.6 V, then: a rise at 100 us, a fall at 150 us, a rise at 200 us
* (50 us after the fall), a fall at 250 us with a rise 1 us after it, and a
* slow fall of 34 us from 300 us (0.05 V/us, under the pull-down's dead zone)
* with a rise 20 us after it. Each edge also follows the other kind.
Vin vin 0 PWL(0 0 10u 1.6 100u 1.6 101u 3.3 150u 3.3 151u 1.6 200u 1.6 201u 3.3
+ 250u 3.3 251u 1.6 252u 1.6 253u 3.3 300u 3.3 334u 1.6 354u 1.6 355u 3.3 400u 3.3)
Xref vin 0 vref reference
Xcodes vin 0 vt0 vt1 vt2 vt3 rz0 rz1 rz2 code_pins vt={vt} rz={rz}
XDUT vin 0 vref vout vt0 vt1 vt2 vt3 rz0 rz1 rz2 rrep rolvo
Xcl vout 0 load_200p
Rload vout 0 {1.2/iload}

* Steps of up to 50 ns: against 20 ns, no figure of the three corners moved
* by more than 0.4 mV, for half the CPU.
.control
set wr_singlescale
set wr_vecnames
save v(vin) v(vout)
tran 10n 400u 80u 50n
let vin = v(vin)
let vout = v(vout)
wrdata line_step.dat vin vout
.endc
.end
