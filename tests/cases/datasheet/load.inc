* OUTPUT DECOUPLING
.subckt load_200p vout vss
XC1 vout vss cap_cmim w=74.5u l=74.5u
XC2 vout vss cap_cmim w=74.5u l=74.5u
XC3 vout vss cap_cmim w=50u l=20u
.ends load_200p

.subckt other vout vss
XC1 vout vss cap_cmim w=100u l=100u
.ends other
