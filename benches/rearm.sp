rolvo slow input ramp with ripple through the re-arm, at 10 mA
.include ../circuits/rolvo.spice
.include fixture.inc

.param vt=8 rz=3

* VIN rises from 0.95 V, at least 0.3 V under the re-arm's falling threshold
* at every corner (1.25 to 1.28 V), to 1.6 V over 2 ms, with 20 mV of 20 kHz
* ripple on top, so it crosses both thresholds of the re-arm many times over.
Vramp ramp 0 PWL(0 0 10u 0.95 2.01m 1.6)
Vripple vin ramp SIN(0 20m 20k 10u)
Xref vin 0 vref reference
Xcodes vin 0 vt0 vt1 vt2 vt3 rz0 rz1 rz2 code_pins vt={vt} rz={rz}
XDUT vin 0 vref vout vt0 vt1 vt2 vt3 rz0 rz1 rz2 rrep rolvo
Xcl vout 0 load_200p
Bsink vout 0 I = 10m * min(max(V(vout), 0) / 0.2, 1)

.control
set wr_singlescale
set wr_vecnames
save v(vin) v(vout)
tran 100n 2.01m 0 200n
let vin = v(vin)
let vout = v(vout)
wrdata rearm.dat vin vout
.endc
.end
