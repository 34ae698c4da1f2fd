rolvo line step, VIN 1.6 -> 3.3 -> 1.6 -> 3.3 V with 1 us edges while regulating
.include ../circuits/rolvo.spice
.include fixture.inc

.param vt=8 rz=3 iload=1m

* Settle at 1.6 V, rise to 3.3 V at 100 us, fall back at 150 us and rise again
* at 200 us, so that each edge also follows the other kind.
Vin vin 0 PWL(0 0 10u 1.6 100u 1.6 101u 3.3 150u 3.3 151u 1.6 200u 1.6 201u 3.3 250u 3.3)
Xref vin 0 vref reference
Xcodes vin 0 vt0 vt1 vt2 vt3 rz0 rz1 rz2 code_pins vt={vt} rz={rz}
XDUT vin 0 vref vout vt0 vt1 vt2 vt3 rz0 rz1 rz2 rrep rolvo
Xcl vout 0 load_200p
Rload vout 0 {1.2/iload}

.control
set wr_singlescale
set wr_vecnames
save v(vin) v(vout)
tran 10n 250u 80u 20n
let vin = v(vin)
let vout = v(vout)
wrdata line_step.dat vin vout
.endc
.end
