rolvo load step 10 -> 0.2 -> 10 mA with {edge} edges
.include ../circuits/rolvo.spice
.include fixture.inc

.param vt=8 rz=3 edge=100n

Vin vin 0 PWL(0 0 10u {vdd})
Xref vin 0 vref reference
Xcodes vin 0 vt0 vt1 vt2 vt3 rz0 rz1 rz2 code_pins vt={vt} rz={rz}
XDUT vin 0 vref vout vt0 vt1 vt2 vt3 rz0 rz1 rz2 rrep rolvo

* LOAD
* Off through start-up, 10 mA from 100 us, then 20 us plateaus.
Xcl vout 0 load_200p
Iload vout 0 PWL(0 0 99u 0 100u 10m 120u 10m {120u + edge} 0.2m 140u 0.2m {140u + edge} 10m 160u 10m)

.control
set wr_singlescale
set wr_vecnames
save v(vout) @iload[current]
tran 10n 160u 105u 20n
let iload = @iload[current]
let vout = v(vout)
wrdata load_edge.dat vout iload
.endc
.end
