rolvo loop model, dropout as VIN falls from 3.3 V with a 10 mA sink
.include fixture.inc

* The model has no latch or delay, so a DC sweep stands in for the ramp of the
* transistor deck, and the sink fades below 0.2 V as it does there. Note that
* the ramp outruns the under-voltage comparator by about 30 mV at tt, so the
* transistors read a lower dropout than this DC threshold gives.
Vin vin 0 DC 3.3
Xref vin 0 vref reference
Nloop vin 0 vref fb fb vout rolvo_model
Bsink vout 0 I = 10m * min(max(V(vout), 0) / 0.2, 1)

.control
set wr_singlescale
set wr_vecnames
dc Vin 3.3 1.15 -0.002
let vout = v(vout)
wrdata model_dropout.dat vout
.endc
.end
