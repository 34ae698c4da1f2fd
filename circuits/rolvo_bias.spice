* Unit device: sg13_hv_nmos w=40u l=4u ng=4
.subckt rolvo_bias vin vss nbias

* PMOS MIRROR
XMPD pgate pgate vin vin sg13_hv_pmos w=6u l=4u  $ gm/ID 6 /V at L 4 um, tt: 0.34 uA/um for 2 uA
XMPM nbias pgate vin vin sg13_hv_pmos w=6u l=4u  $ matches XMPD

* NMOS DIODE
XMN nbias nbias vss vss sg13_hv_nmos w=40u l=4u ng=4  $ gm/ID 18 /V at L 4 um, tt: 51 nA/um for 2 uA

* WIDE SIDE, K = 8
* The wide side's drain follows vin, so its DIBL sets most of the line sensitivity.
* L = 4 um halves the drift that L = 2 um gave (6 % to 3 % over 1.6 to 3.3 V at tt).
XMW1 pgate nbias source vss sg13_hv_nmos w=40u l=4u ng=4  $ unit device
XMW2 pgate nbias source vss sg13_hv_nmos w=40u l=4u ng=4
XMW3 pgate nbias source vss sg13_hv_nmos w=40u l=4u ng=4
XMW4 pgate nbias source vss sg13_hv_nmos w=40u l=4u ng=4
XMW5 pgate nbias source vss sg13_hv_nmos w=40u l=4u ng=4
XMW6 pgate nbias source vss sg13_hv_nmos w=40u l=4u ng=4
XMW7 pgate nbias source vss sg13_hv_nmos w=40u l=4u ng=4
XMW8 pgate nbias source vss sg13_hv_nmos w=40u l=4u ng=4

* The diode sits in moderate inversion, so R carries 70 mV at tt rather than the
* weak-inversion Vt ln(8) of 54 mV. Over the corners it stays at 1.26 to 1.33 times Vt ln(8).
XR source vss vss rppd w=1u l=137u  $ 2.0 uA at tt, length set in simulation

* START-UP
* The pull-up is never switched off, so it must stay far below the sink at every
* corner (0.10 uA against 2.8 uA at fast_hot). A stronger pull-up keeps start high
* and lets XMK pull the mirror gate line down while the bias runs.
XMU1 up1 vss vin vin sg13_hv_pmos w=0.3u l=10u  $ 28 in series: 0.15 uA at ff, 3.3 V, -40 C
XMU2 up2 vss up1 vin sg13_hv_pmos w=0.3u l=10u
XMU3 up3 vss up2 vin sg13_hv_pmos w=0.3u l=10u
XMU4 up4 vss up3 vin sg13_hv_pmos w=0.3u l=10u
XMU5 up5 vss up4 vin sg13_hv_pmos w=0.3u l=10u
XMU6 up6 vss up5 vin sg13_hv_pmos w=0.3u l=10u
XMU7 up7 vss up6 vin sg13_hv_pmos w=0.3u l=10u
XMU8 up8 vss up7 vin sg13_hv_pmos w=0.3u l=10u
XMU9 up9 vss up8 vin sg13_hv_pmos w=0.3u l=10u
XMU10 up10 vss up9 vin sg13_hv_pmos w=0.3u l=10u
XMU11 up11 vss up10 vin sg13_hv_pmos w=0.3u l=10u
XMU12 up12 vss up11 vin sg13_hv_pmos w=0.3u l=10u
XMU13 up13 vss up12 vin sg13_hv_pmos w=0.3u l=10u
XMU14 up14 vss up13 vin sg13_hv_pmos w=0.3u l=10u
XMU15 up15 vss up14 vin sg13_hv_pmos w=0.3u l=10u
XMU16 up16 vss up15 vin sg13_hv_pmos w=0.3u l=10u
XMU17 up17 vss up16 vin sg13_hv_pmos w=0.3u l=10u
XMU18 up18 vss up17 vin sg13_hv_pmos w=0.3u l=10u
XMU19 up19 vss up18 vin sg13_hv_pmos w=0.3u l=10u
XMU20 up20 vss up19 vin sg13_hv_pmos w=0.3u l=10u
XMU21 up21 vss up20 vin sg13_hv_pmos w=0.3u l=10u
XMU22 up22 vss up21 vin sg13_hv_pmos w=0.3u l=10u
XMU23 up23 vss up22 vin sg13_hv_pmos w=0.3u l=10u
XMU24 up24 vss up23 vin sg13_hv_pmos w=0.3u l=10u
XMU25 up25 vss up24 vin sg13_hv_pmos w=0.3u l=10u
XMU26 up26 vss up25 vin sg13_hv_pmos w=0.3u l=10u
XMU27 up27 vss up26 vin sg13_hv_pmos w=0.3u l=10u
XMU28 start vss up27 vin sg13_hv_pmos w=0.3u l=10u
XMS start nbias vss vss sg13_hv_nmos w=40u l=4u ng=4  $ unit device
XMK pgate start vss vss sg13_hv_nmos w=1u l=1u  $ small, leaks about 10 pA at fast_hot

.ends
