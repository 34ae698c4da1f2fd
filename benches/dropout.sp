rolvo dropout, VIN ramped down from 3.3 V with a 10 mA sink
.include ../circuits/rolvo.spice
.include fixture.inc

.param vt=8 rz=4

* Start up at 3.3 V, sink 10 mA from 80 us, then lower VIN by 7 mV/us, slow
* against the loop, from 120 us. The record starts at 100 us.
Vin vin 0 PWL(0 0 10u 3.3 120u 3.3 420u 1.15)
Xref vin 0 vref reference
Xcodes vin 0 vt0 vt1 vt2 vt3 rz0 rz1 rz2 code_pins vt={vt} rz={rz}
XDUT vin 0 vref vout vt0 vt1 vt2 vt3 rz0 rz1 rz2 rrep rolvo
Xcl vout 0 load_200p
Isink vout 0 PWL(0 0 80u 0 81u 10m)

.control
set wr_singlescale
set wr_vecnames
save v(vin) v(vout)
tran 10n 420u 100u 100n
let vin = v(vin)
let vout = v(vout)
wrdata dropout.dat vin vout
.endc
.end
