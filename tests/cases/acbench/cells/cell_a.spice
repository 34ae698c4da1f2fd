.subckt cell_a in out
R1 in out 1k
.ends cell_a
