* test corner that wrongly brings its own top level
.temp 27
.param vdd=1.8
.subckt rolvo vin vss vref vout vt0 vt1 vt2 vt3 rz0 rz1 rz2 rrep
.ends rolvo
