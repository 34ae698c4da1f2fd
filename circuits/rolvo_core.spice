.include rolvo_bias.spice
.include rolvo_ea.spice
.include rolvo_comp.spice

.subckt rolvo_core vin vss vref fb gate vout rz0 rz1 rz2 rrep
Xbias vin vss nbias rolvo_bias
Xea vin vss nbias vref fb gate rolvo_ea
Xcomp vin vss gate vout rz0 rz1 rz2 rrep rolvo_comp
.ends rolvo_core
