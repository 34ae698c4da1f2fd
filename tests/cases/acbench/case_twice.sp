acbench test deck, cell_a included and then written inline in capitals
.include cells/cell_a.spice
.SUBCKT CELL_A in out
R1 in out 2k
.ENDS CELL_A
Vin in 0 1
X1 in 0 cell_a
.end
