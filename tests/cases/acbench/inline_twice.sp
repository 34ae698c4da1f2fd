acbench test deck, cell_a included and then written inline
.include cells/cell_a.spice
.subckt cell_a in out
R1 in out 2k
.ends cell_a
Vin in 0 1
X1 in 0 cell_a
.end
