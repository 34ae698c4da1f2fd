.include cell_a.spice
.include "cell_b.spice"

.subckt top in out
X1 in mid cell_a
X2 mid out cell_b
.ends top
