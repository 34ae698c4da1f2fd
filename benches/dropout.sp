rolvo dropout, VIN ramped down from 1.8 V with a 10 mA sink
.include ../circuits/rolvo.spice
.include fixture.inc

.param vt=8 rz=3

* Start up at 1.8 V, sink 10 mA from 80 us, then lower VIN by 7 mV/us, slow
* against the loop, from 120 us. The record starts at 100 us. The output
* falls 2 % at about 1.28 V, where the pass device runs out of drive, well
* above the re-arm at about 1.1 V.
* The hold-node restore switches for about 15 us after the ramp starts before
* it settles to its share of the fall, so the ramp starts 0.45 V above the
* dropout point rather than at 3.3 V. From 1.6 V it was still switching there.
.param vtop=1.8 vend=1.15 fall={2.15/300u}
Vin vin 0 PWL(0 0 10u {vtop} 120u {vtop} {120u + (vtop - vend)/fall} {vend})
Xref vin 0 vref reference
Xcodes vin 0 vt0 vt1 vt2 vt3 rz0 rz1 rz2 code_pins vt={vt} rz={rz}
XDUT vin 0 vref vout vt0 vt1 vt2 vt3 rz0 rz1 rz2 rrep rolvo
Xcl vout 0 load_200p
* The sink holds 10 mA down to 0.2 V and fades below it, as a real load does,
* so that it does not drive the output negative once the under-voltage clamp
* shuts the pass device.
Bsink vout 0 I = 10m * min(max((time - 80u) / 1u, 0), 1) * min(max(V(vout), 0) / 0.2, 1)

.csparam tstop={120u + (vtop - vend)/fall}

.control
set wr_singlescale
set wr_vecnames
save v(vin) v(vout)
tran 10n $&tstop 100u 100n
let vin = v(vin)
let vout = v(vout)
wrdata dropout.dat vin vout
.endc
.end
