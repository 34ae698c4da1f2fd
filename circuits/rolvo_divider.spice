.subckt rolvo_divider vin vss vout fb vt0 vt1 vt2 vt3 fbrate fbsink

* Every resistor is one rhigh unit, w 1 um, l 3.14 um, about 4.8 kOhm at
* typical 27 C. Whole units in series and parallel set every ratio, so the
* contact resistance scales with the body and the output tracks over corners.

* TRIM SEGMENTS
* The smallest segment sits next to vout. An on switch loads its taps with
* channel capacitance, and this order keeps most of it close to vout. The fb
* pole then stays above 15 MHz at slow_cold at every code, with 50 fF of
* amplifier input on fb.

* 0.6 kOhm, vt0
xrs0a vout tap0 vss rhigh w=1u l=3.14u
xrs0b vout tap0 vss rhigh w=1u l=3.14u
xrs0c vout tap0 vss rhigh w=1u l=3.14u
xrs0d vout tap0 vss rhigh w=1u l=3.14u
xrs0e vout tap0 vss rhigh w=1u l=3.14u
xrs0f vout tap0 vss rhigh w=1u l=3.14u
xrs0g vout tap0 vss rhigh w=1u l=3.14u
xrs0h vout tap0 vss rhigh w=1u l=3.14u

* 1.2 kOhm, vt1
xrs1a tap0 tap1 vss rhigh w=1u l=3.14u
xrs1b tap0 tap1 vss rhigh w=1u l=3.14u
xrs1c tap0 tap1 vss rhigh w=1u l=3.14u
xrs1d tap0 tap1 vss rhigh w=1u l=3.14u

* 2.4 kOhm, vt2
xrs2a tap1 tap2 vss rhigh w=1u l=3.14u
xrs2b tap1 tap2 vss rhigh w=1u l=3.14u

* 4.8 kOhm, vt3
xrs3 tap2 tap3 vss rhigh w=1u l=3.14u

* FIXED TOP LEG, 15.2 kOhm
* fbrate, 5.6 kOhm over fb, balances vref at VOUT 1.14 V, and fbsink, one
* unit under fb, at 1.26 V; both follow the trim code. The output sink reads them.
xrt1 tap3 top1 vss rhigh w=1u l=3.14u
xrt2 top1 fbrate vss rhigh w=1u l=3.14u
xrt3 fbrate top3 vss rhigh w=1u l=3.14u
* 0.8 kOhm as six units in parallel
xrt4a top3 fb vss rhigh w=1u l=3.14u
xrt4b top3 fb vss rhigh w=1u l=3.14u
xrt4c top3 fb vss rhigh w=1u l=3.14u
xrt4d top3 fb vss rhigh w=1u l=3.14u
xrt4e top3 fb vss rhigh w=1u l=3.14u
xrt4f top3 fb vss rhigh w=1u l=3.14u

* BOTTOM LEG, 100 kOhm
xrb1 fb fbsink vss rhigh w=1u l=3.14u
xrb2 fbsink bot2 vss rhigh w=1u l=3.14u
xrb3 bot2 bot3 vss rhigh w=1u l=3.14u
xrb4 bot3 bot4 vss rhigh w=1u l=3.14u
xrb5 bot4 bot5 vss rhigh w=1u l=3.14u
xrb6 bot5 bot6 vss rhigh w=1u l=3.14u
xrb7 bot6 bot7 vss rhigh w=1u l=3.14u
xrb8 bot7 bot8 vss rhigh w=1u l=3.14u
xrb9 bot8 bot9 vss rhigh w=1u l=3.14u
xrb10 bot9 bot10 vss rhigh w=1u l=3.14u
xrb11 bot10 bot11 vss rhigh w=1u l=3.14u
xrb12 bot11 bot12 vss rhigh w=1u l=3.14u
xrb13 bot12 bot13 vss rhigh w=1u l=3.14u
xrb14 bot13 bot14 vss rhigh w=1u l=3.14u
xrb15 bot14 bot15 vss rhigh w=1u l=3.14u
xrb16 bot15 bot16 vss rhigh w=1u l=3.14u
xrb17 bot16 bot17 vss rhigh w=1u l=3.14u
xrb18 bot17 bot18 vss rhigh w=1u l=3.14u
xrb19 bot18 bot19 vss rhigh w=1u l=3.14u
xrb20 bot19 bot20 vss rhigh w=1u l=3.14u
* 4 kOhm as one unit across five in series
xrb21 bot20 vss vss rhigh w=1u l=3.14u
xrb22 bot20 bot21 vss rhigh w=1u l=3.14u
xrb23 bot21 bot22 vss rhigh w=1u l=3.14u
xrb24 bot22 bot23 vss rhigh w=1u l=3.14u
xrb25 bot23 bot24 vss rhigh w=1u l=3.14u
xrb26 bot24 vss vss rhigh w=1u l=3.14u

* SEGMENT SWITCHES
* The n-well sits on vout, so an on switch has 1.2 V of gate drive at any vin.
* 400 um: under 70 ohm at ss, 1.6 V, -40 and 105 C. A wider switch puts
* more channel capacitance on the taps, and 600 um already brings the fb pole
* down to 11 MHz at slow_cold.
xsw0 tap0 gate0 vout vout sg13_hv_pmos w=400u l=0.5u ng=16
xsw1 tap1 gate1 tap0 vout sg13_hv_pmos w=400u l=0.5u ng=16
xsw2 tap2 gate2 tap1 vout sg13_hv_pmos w=400u l=0.5u ng=16
xsw3 tap3 gate3 tap2 vout sg13_hv_pmos w=400u l=0.5u ng=16

* GATE BUFFERS
* Small hv inverters on vin, L for 3.3 V gate-source
xin3 code3 vt3 vss vss sg13_hv_nmos w=1u l=0.6u
xip3 code3 vt3 vin vin sg13_hv_pmos w=2u l=0.5u
xon3 gate3 code3 vss vss sg13_hv_nmos w=1u l=0.6u
xop3 gate3 code3 vin vin sg13_hv_pmos w=2u l=0.5u

xin2 code2 vt2 vss vss sg13_hv_nmos w=1u l=0.6u
xip2 code2 vt2 vin vin sg13_hv_pmos w=2u l=0.5u
xon2 gate2 code2 vss vss sg13_hv_nmos w=1u l=0.6u
xop2 gate2 code2 vin vin sg13_hv_pmos w=2u l=0.5u

xin1 code1 vt1 vss vss sg13_hv_nmos w=1u l=0.6u
xip1 code1 vt1 vin vin sg13_hv_pmos w=2u l=0.5u
xon1 gate1 code1 vss vss sg13_hv_nmos w=1u l=0.6u
xop1 gate1 code1 vin vin sg13_hv_pmos w=2u l=0.5u

xin0 code0 vt0 vss vss sg13_hv_nmos w=1u l=0.6u
xip0 code0 vt0 vin vin sg13_hv_pmos w=2u l=0.5u
xon0 gate0 code0 vss vss sg13_hv_nmos w=1u l=0.6u
xop0 gate0 code0 vin vin sg13_hv_pmos w=2u l=0.5u

* WIRE LOAD
* estimated wire loads, fb and the sink's taps to the core
cfb fb vss 20f
cfbrate fbrate vss 20f
cfbsink fbsink vss 20f

.ends rolvo_divider
