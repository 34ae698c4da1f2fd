acbench test bench, as a bench deck includes the top level
.include cells/top.spice
.include fixture.inc

.param vt=8

Vin in 0 1
X1 in out top
X2 out 0 load

.control
op
.endc
.end
