* four fingers of one device (one seen from its other side), a second
* device on other nets, a tied-off dummy and two wiring capacitors
.subckt cell a b c vss
X0 a b c vss sg13_hv_nmos ad=1p pd=4u as=2p ps=8u w=10u l=1u pre_layout=0
X1 c b a vss sg13_hv_nmos ad=2p pd=8u as=1p ps=4u w=10u l=1u pre_layout=0
X2 a b c vss sg13_hv_nmos ad=1p pd=4u as=3p ps=12u w=10u l=1u pre_layout=0
X3 a b c vss sg13_hv_nmos ad=1p pd=4u as=2p ps=8u w=10u l=1u m=2 pre_layout=0
X4 a c b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=8u w=10u l=1u pre_layout=0
X5 vss vss vss vss sg13_hv_nmos ad=1p pd=4u as=1.3n ps=7m w=10u l=1u pre_layout=0
C0 a vss 1.5f
C1 a b 0.2f
.ends cell
