rolvo dropout, VIN ramped down from 3.3 V with a 10 mA sink
.include ../circuits/rolvo.spice
.include fixture.inc

.param vt=8 rz=3

* Start up at 3.3 V, sink 10 mA from 80 us, then bring VIN to 1.5 V in 90 us
* and lower it by 1 mV/us from there. The record starts at 100 us. A fall to
* 1.5 V in 30 us stopped the schematic at slow_cold, -40 C with "timestep too
* small" as the fall began.
* The under-voltage comparator lags a falling VIN by about 4 us, so at the
* 7 mV/us of an earlier deck the output fell 28 mV of VIN late; at 1 mV/us
* the lag costs about 4 mV.
Vin vin 0 PWL(0 0 10u 3.3 120u 3.3 210u 1.5 560u 1.15)
Xref vin 0 vref reference
Xcodes vin 0 vt0 vt1 vt2 vt3 rz0 rz1 rz2 code_pins vt={vt} rz={rz}
XDUT vin 0 vref vout vt0 vt1 vt2 vt3 rz0 rz1 rz2 rrep rolvo
Xcl vout 0 load_200p
* The sink holds 10 mA down to 0.2 V and fades below it, as a real load does,
* so that it does not drive the output negative once the under-voltage clamp
* shuts the pass device.
Bsink vout 0 I = 10m * min(max((time - 80u) / 1u, 0), 1) * min(max(V(vout), 0) / 0.2, 1)

.control
set wr_singlescale
set wr_vecnames
save v(vin) v(vout)
tran 10n 560u 100u 100n
let vin = v(vin)
let vout = v(vout)
wrdata dropout.dat vin vout
.endc
.end
