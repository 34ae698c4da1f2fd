.include rolvo_core.spice

.subckt rolvo vin vss vref vout vt0 vt1 vt2 vt3 rz0 rz1 rz2 rrep
Xcore vin vss vref fb gate vout rz0 rz1 rz2 rrep rolvo_core
.ends rolvo
