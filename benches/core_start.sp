rolvo_core alone, VIN ramp of {ramp}, the gate loaded by the pass device
.include ../circuits/rolvo_core.spice
.include ../circuits/rolvo_pass.spice
.include fixture.inc

.param ramp=1u

Vin vin 0 PWL(0 0 {ramp} {vdd})
Vcore vin vcore 0
Xref vin 0 vref reference
Xcodes vin 0 vt0 vt1 vt2 vt3 rz0 rz1 rz2 code_pins vt=8 rz=3

* The core with its next stage: the pass device on the gate, the output
* decoupling and a 1 mA load. fb sits at the reference through the divider's
* Thevenin resistance, as in regulation, and so do the sink's taps.
Xcore vcore 0 vref fb gate vout rz0 rz1 rz2 rrep vcg isense fbrate fbsink sg rolvo_core
Xpass vin 0 gate vout vcg isense sg rolvo_pass
Xcl vout 0 load_200p
Rload vout 0 1.2k
Rfb vref fb 17k
Rfbrate vref fbrate 13k
Rfbsink vref fbsink 20k

* Steps reach a tenth of the ramp and at most 500 ns, as in the tester's
* power-up. Capped at 200 ns, the 1 ms ramp took 2.5 times as many steps and
* gave the same currents within 0.1 nA.
.csparam tstop={ramp + 50u}
.csparam tmax={min(ramp/10, 500n)}

.control
set wr_singlescale
set wr_vecnames
save v(vin) i(Vcore)
tran 10n $&tstop 0 $&tmax
let vin = v(vin)
let icore = i(Vcore)
wrdata core_start.dat vin icore
.endc
.end
