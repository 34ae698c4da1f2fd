rolvo load step, 1 -> 10 -> 1 -> 0.2 mA with 1 us edges
.include ../circuits/rolvo.spice
.include fixture.inc

.param vt=8 rz=3

* SUPPLY AND PINS
Vin vin 0 PWL(0 0 10u {vdd})
Xref vin 0 vref reference
Xcodes vin 0 vt0 vt1 vt2 vt3 rz0 rz1 rz2 code_pins vt={vt} rz={rz}
XDUT vin 0 vref vout vt0 vt1 vt2 vt3 rz0 rz1 rz2 rrep rolvo

* LOAD
* Off through start-up, then 40 us plateaus; the record starts at 100 us.
Xcl vout 0 load_200p
Iload vout 0 PWL(0 0 99u 0 100u 1m 141u 1m 142u 10m 182u 10m 183u 1m 223u 1m 224u 0.2m 264u 0.2m)

.control
set wr_singlescale
set wr_vecnames
save v(vout) @iload[current]
tran 10n 264u 99u 50n
let iload = @iload[current]
let vout = v(vout)
wrdata load_step.dat vout iload
.endc
.end
