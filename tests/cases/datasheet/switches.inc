* A copy of part of the core, kept in the deck
.subckt comp_copy vin vss gate vout
Xinner vin vss gate inner_part
R1 gate vout 1k
.ends comp_copy
