.include cell_a.spice
.include absent.spice
