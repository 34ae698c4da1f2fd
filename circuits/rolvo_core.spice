.include rolvo_bias.spice
.include rolvo_ea.spice
.include rolvo_comp.spice
.include rolvo_limit.spice
.include rolvo_clamp.spice
.include rolvo_sink.spice

.subckt rolvo_core vin vss vref fb gate vout rz0 rz1 rz2 rrep vcg isense fbrate fbsink sg
Xbias vin vss nbias rolvo_bias
Xea vin vss nbias vref fb gate rolvo_ea
Xcomp vin vss gate vout rz0 rz1 rz2 rrep rolvo_comp
Xlim vin vss nbias gate vcg isense rolvo_limit
Xclamp vin vss nbias vref fb gate vout rolvo_clamp
Xsink vin vss nbias vref fbrate fbsink vout sg rolvo_sink
.ends rolvo_core
