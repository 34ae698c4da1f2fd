.include rolvo_core.spice
.include rolvo_pass.spice
.include rolvo_divider.spice

.subckt rolvo vin vss vref vout vt0 vt1 vt2 vt3 rz0 rz1 rz2 rrep
Xcore vin vss vref fb gate vout rz0 rz1 rz2 rrep vcg isense fbrate fbsink sg rolvo_core
Xpass vin vss gate vout vcg isense sg rolvo_pass
Xdiv vin vss vout fb vt0 vt1 vt2 vt3 fbrate fbsink rolvo_divider
.ends rolvo
