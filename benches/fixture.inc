* OUTPUT DECOUPLING
* 200 pF of MIM as the chip provides it: 24 devices of 74.5 um square, each
* within MIM.g (5625 um^2).
.subckt load_200p vout vss
XC1 vout vss cap_cmim w=74.5u l=74.5u
XC2 vout vss cap_cmim w=74.5u l=74.5u
XC3 vout vss cap_cmim w=74.5u l=74.5u
XC4 vout vss cap_cmim w=74.5u l=74.5u
XC5 vout vss cap_cmim w=74.5u l=74.5u
XC6 vout vss cap_cmim w=74.5u l=74.5u
XC7 vout vss cap_cmim w=74.5u l=74.5u
XC8 vout vss cap_cmim w=74.5u l=74.5u
XC9 vout vss cap_cmim w=74.5u l=74.5u
XC10 vout vss cap_cmim w=74.5u l=74.5u
XC11 vout vss cap_cmim w=74.5u l=74.5u
XC12 vout vss cap_cmim w=74.5u l=74.5u
XC13 vout vss cap_cmim w=74.5u l=74.5u
XC14 vout vss cap_cmim w=74.5u l=74.5u
XC15 vout vss cap_cmim w=74.5u l=74.5u
XC16 vout vss cap_cmim w=74.5u l=74.5u
XC17 vout vss cap_cmim w=74.5u l=74.5u
XC18 vout vss cap_cmim w=74.5u l=74.5u
XC19 vout vss cap_cmim w=74.5u l=74.5u
XC20 vout vss cap_cmim w=74.5u l=74.5u
XC21 vout vss cap_cmim w=74.5u l=74.5u
XC22 vout vss cap_cmim w=74.5u l=74.5u
XC23 vout vss cap_cmim w=74.5u l=74.5u
XC24 vout vss cap_cmim w=74.5u l=74.5u
.ends load_200p

* CODE PIN DRIVER
* A VIN-referred static level (fuse or tester) behind 1 kOhm and 0.5 pF of pin wiring.
.subckt code_pin vin vss pin bit=0
Elevel level vss vin vss {bit}
Rdrive level pin 1k
Cpin pin vss 0.5p
.ends code_pin

* CODE PINS FROM .param vt AND rz
.subckt code_pins vin vss vt0 vt1 vt2 vt3 rz0 rz1 rz2 vt=8 rz=3
Xvt0 vin vss vt0 code_pin bit={vt - 2*floor(vt/2)}
Xvt1 vin vss vt1 code_pin bit={floor(vt/2) - 2*floor(vt/4)}
Xvt2 vin vss vt2 code_pin bit={floor(vt/4) - 2*floor(vt/8)}
Xvt3 vin vss vt3 code_pin bit={floor(vt/8)}
Xrz0 vin vss rz0 code_pin bit={rz - 2*floor(rz/2)}
Xrz1 vin vss rz1 code_pin bit={floor(rz/2) - 2*floor(rz/4)}
Xrz2 vin vss rz2 code_pin bit={floor(rz/4)}
.ends code_pins

* REFERENCE
* The 1.0 V reference as a buffered source of 10 kOhm; in start-up it rises
* with VIN, as a reference on the same rail would.
.subckt reference vin vss vref
Bref level vss V = min(max(V(vin, vss), 0), 1.0)
Rref level vref 10k
Cref vref vss 0.2p
.ends reference
