rolvo input glitch, VIN from 1.6 to 1.3 V for 2 us with 0.5 us edges, at {iload}
.include ../circuits/rolvo.spice
.include fixture.inc

.param vt=8 rz=3 iload=10m

* 1.3 V lies above the re-arm, so the output rides the dip in dropout.
Vin vin 0 PWL(0 0 10u 1.6 90u 1.6 90.5u 1.3 92.5u 1.3 93u 1.6)
Xref vin 0 vref reference
Xcodes vin 0 vt0 vt1 vt2 vt3 rz0 rz1 rz2 code_pins vt={vt} rz={rz}
XDUT vin 0 vref vout vt0 vt1 vt2 vt3 rz0 rz1 rz2 rrep rolvo
Xcl vout 0 load_200p
Rload vout 0 {1.2/iload}

* Steps of up to 50 ns: against 20 ns, no figure of the three corners moved
* by more than 0.1 mV.
.control
set wr_singlescale
set wr_vecnames
save v(vin) v(vout)
tran 10n 110u 85u 50n
let vin = v(vin)
let vout = v(vout)
wrdata glitch.dat vin vout
.endc
.end
