* the cells of a bench
.subckt cell_a in out
R1 in out 1k
.ends cell_a

.subckt cell_b in out
R1 in out 2k
C1 out 0 1p
.ends cell_b
