rolvo start-up, VIN ramp of {ramp} at 1 mA
.include ../circuits/rolvo.spice
.include fixture.inc

.param vt=8 rz=3 ramp=1u

Vin vin 0 PWL(0 0 {ramp} {vdd})
Xref vin 0 vref reference
Xcodes vin 0 vt0 vt1 vt2 vt3 rz0 rz1 rz2 code_pins vt={vt} rz={rz}
XDUT vin 0 vref vout vt0 vt1 vt2 vt3 rz0 rz1 rz2 rrep rolvo
Xcl vout 0 load_200p
Rload vout 0 1.2k

* The record ends 120 us after the ramp: the slowest die of 30 at slow_cold
* is in regulation 75 us after a 1 us ramp.
.csparam tstop={ramp + 120u}
.csparam tmax={min(ramp/10, 200n)}

.control
set wr_singlescale
set wr_vecnames
save v(vin) v(vout)
tran 10n $&tstop 0 $&tmax
let vin = v(vin)
let vout = v(vout)
wrdata startup.dat vin vout
.endc
.end
