.subckt load out vss
R1 out vss 1k
.ends load
