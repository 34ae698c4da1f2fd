rolvo current limit at VIN 1.6 V, load ramped up from 10 mA
.include ../circuits/rolvo.spice
.include fixture.inc

.param vt=8 rz=3

* The input sits at the bottom of its range whatever the corner's vdd, where
* the pass device has the least drive to spare.
Vin vin 0 PWL(0 0 10u 1.6)
Xref vin 0 vref reference
Xcodes vin 0 vt0 vt1 vt2 vt3 rz0 rz1 rz2 code_pins vt={vt} rz={rz}
XDUT vin 0 vref vout vt0 vt1 vt2 vt3 rz0 rz1 rz2 rrep rolvo
Xcl vout 0 load_200p

* LOAD
* 1 mA through start-up, 10 mA from 75 us, then 1 mA/us up to 60 mA from
* 90 us. The sink fades below 0.2 V, as the dropout bench's does.
Vramp ramp 0 PWL(0 1m 70u 1m 75u 10m 90u 10m 140u 60m)
Bsink vout 0 I = V(ramp) * min(max(V(vout), 0) / 0.2, 1)

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(ramp)
tran 10n 140u 80u 100n
let iload = v(ramp)
let vout = v(vout)
wrdata limit.dat iload vout
.endc
.end
