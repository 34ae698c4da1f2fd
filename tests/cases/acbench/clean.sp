acbench test deck without a repeated subcircuit
.include header.spice
.include netlist.spice
.include fixture.inc
.subckt top in out
X1 in mid cell_a
X2 mid out cell_b
.ends top
Vin in 0 1
X1 in out top
X2 out 0 load
.control
op
.endc
.end
