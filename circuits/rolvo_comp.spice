.subckt rolvo_comp vin vss gate vout rz0 rz1 rz2 rrep

* MILLER CAPACITOR
* Two 73 um squares, about 8 pF each, each within MIM.g.
* PLUS (top plate) on gate keeps the bottom plate's substrate capacitance off the high-impedance gate
xcc1 gate inner cap_cmim w=73u l=73u
xcc2 gate inner cap_cmim w=73u l=73u

* NULLING RESISTOR
* Every resistor is one rppd unit, w 1 um, l 3.33 um, about 925 ohm at
* typical 27 C. Rz = (13 + code) dR with dR = unit / 4 (231 ohm), so code 3
* is 16 dR, four units in series, the same as the replica. Codes 0 to 7 then
* hold 16 dR for an rppd error from -20 % to +23 %.

* dR, rz0
xrs0a vout tap0 vss rppd w=1u l=3.33u
xrs0b vout tap0 vss rppd w=1u l=3.33u
xrs0c vout tap0 vss rppd w=1u l=3.33u
xrs0d vout tap0 vss rppd w=1u l=3.33u

* 2 dR, rz1
xrs1a tap0 tap1 vss rppd w=1u l=3.33u
xrs1b tap0 tap1 vss rppd w=1u l=3.33u

* 4 dR, rz2
xrs2 tap1 tap2 vss rppd w=1u l=3.33u

* fixed part, 13 dR: three units and one dR
xrf1 tap2 fix1 vss rppd w=1u l=3.33u
xrf2 fix1 fix2 vss rppd w=1u l=3.33u
xrf3 fix2 fix3 vss rppd w=1u l=3.33u
xrf4a fix3 inner vss rppd w=1u l=3.33u
xrf4b fix3 inner vss rppd w=1u l=3.33u
xrf4c fix3 inner vss rppd w=1u l=3.33u
xrf4d fix3 inner vss rppd w=1u l=3.33u

* SEGMENT SWITCHES
* The n-well sits on vout, so an on switch has 1.2 V of gate drive at any vin.
* 1000 um: under 25 ohm at ss, 1.6 V, -40 and 105 C, a tenth of dR
xsw0 tap0 gate0 vout vout sg13_hv_pmos w=1000u l=0.5u ng=40
xsw1 tap1 gate1 tap0 vout sg13_hv_pmos w=1000u l=0.5u ng=40
xsw2 tap2 gate2 tap1 vout sg13_hv_pmos w=1000u l=0.5u ng=40

* GATE BUFFERS
* Small hv inverters on vin, L for 3.3 V gate-source
xin2 code2 rz2 vss vss sg13_hv_nmos w=1u l=0.6u
xip2 code2 rz2 vin vin sg13_hv_pmos w=2u l=0.5u
xon2 gate2 code2 vss vss sg13_hv_nmos w=1u l=0.6u
xop2 gate2 code2 vin vin sg13_hv_pmos w=2u l=0.5u

xin1 code1 rz1 vss vss sg13_hv_nmos w=1u l=0.6u
xip1 code1 rz1 vin vin sg13_hv_pmos w=2u l=0.5u
xon1 gate1 code1 vss vss sg13_hv_nmos w=1u l=0.6u
xop1 gate1 code1 vin vin sg13_hv_pmos w=2u l=0.5u

xin0 code0 rz0 vss vss sg13_hv_nmos w=1u l=0.6u
xip0 code0 rz0 vin vin sg13_hv_pmos w=2u l=0.5u
xon0 gate0 code0 vss vss sg13_hv_nmos w=1u l=0.6u
xop0 gate0 code0 vin vin sg13_hv_pmos w=2u l=0.5u

* REPLICA
* Rz at code 3 without its switches, drawn beside Rz
xrr1 rrep rep1 vss rppd w=1u l=3.33u
xrr2 rep1 rep2 vss rppd w=1u l=3.33u
xrr3 rep2 rep3 vss rppd w=1u l=3.33u
xrr4 rep3 vss vss rppd w=1u l=3.33u

.ends rolvo_comp
