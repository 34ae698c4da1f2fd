trim switch resistance, divider only
.include switches.inc

Vin vin 0 {vdd}
Xdiv vin 0 vout fb vt0 vt1 vt2 vt3 rolvo_divider
Xcomp vin 0 gate vout comp_copy

.control
op
.endc
.end
