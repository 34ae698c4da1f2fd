.subckt rolvo_ea vin vss nbias vref fb gate

* INPUT PAIR
* 10 uA a side in 72 um is 0.14 uA/um, gm/ID 21 /V at L = 1 um, tt, so gm1 = 0.21 mS.
* Each side is two instances for the common-centroid layout.
XMIN1A diode fb tail vss sg13_hv_nmos w=36u l=1u ng=4
XMIN1B diode fb tail vss sg13_hv_nmos w=36u l=1u ng=4
XMIN2A gate vref tail vss sg13_hv_nmos w=36u l=1u ng=4
XMIN2B gate vref tail vss sg13_hv_nmos w=36u l=1u ng=4

* MIRROR LOAD
* 10 uA in 64 um is 0.16 uA/um, gm/ID 11 /V at L = 2 um, tt; gm/gds 1170 keeps
* the gain set by the pair. Vsg 0.90 V at ss, -40 C leaves 0.7 V for the pair at VIN 1.6 V.
XMLD1A diode diode vin vin sg13_hv_pmos w=32u l=2u ng=4
XMLD1B diode diode vin vin sg13_hv_pmos w=32u l=2u ng=4
XMLD2A gate diode vin vin sg13_hv_pmos w=32u l=2u ng=4
XMLD2B gate diode vin vin sg13_hv_pmos w=32u l=2u ng=4

* TAIL, 10 x the bias diode unit for 20 uA
* 20 rather than 16 uA lifts the crossover at slow_cold to hold psrr_100k.
XMT1 tail nbias vss vss sg13_hv_nmos w=40u l=4u ng=4
XMT2 tail nbias vss vss sg13_hv_nmos w=40u l=4u ng=4
XMT3 tail nbias vss vss sg13_hv_nmos w=40u l=4u ng=4
XMT4 tail nbias vss vss sg13_hv_nmos w=40u l=4u ng=4
XMT5 tail nbias vss vss sg13_hv_nmos w=40u l=4u ng=4
XMT6 tail nbias vss vss sg13_hv_nmos w=40u l=4u ng=4
XMT7 tail nbias vss vss sg13_hv_nmos w=40u l=4u ng=4
XMT8 tail nbias vss vss sg13_hv_nmos w=40u l=4u ng=4
XMT9 tail nbias vss vss sg13_hv_nmos w=40u l=4u ng=4
XMT10 tail nbias vss vss sg13_hv_nmos w=40u l=4u ng=4

* CLAMP RELEASE DELAY
* A 1/40 unit sinks 50 nA from a PMOS diode; its mirror charges Crel, and the
* clamp lets go once rel passes the skewed inverter's threshold near 0.6 V.
XMRS pdelay nbias vss vss sg13_hv_nmos w=1u l=4u
XMRD pdelay pdelay vin vin sg13_hv_pmos w=2u l=4u
XMRC rel pdelay vin vin sg13_hv_pmos w=2u l=4u
XCREL rel vss cap_cmim w=36u l=36u          ; 2 pF, over 10 us to the threshold at fast_hot

* Threshold skewed low so that rel, lagging a fast VIN rise after release,
* never re-arms the clamp. XMIH latches rel to VIN once released, which gives
* the release hysteresis and a node that a DC solve can settle.
XMIH rel rel_b vin vin sg13_hv_pmos w=0.5u l=2u
XMI1P rel_b rel vin vin sg13_hv_pmos w=0.5u l=4u
XMI1N rel_b rel vss vss sg13_hv_nmos w=4u l=0.6u
XMI2P clamp_n rel_b vin vin sg13_hv_pmos w=2u l=0.5u
XMI2N clamp_n rel_b vss vss sg13_hv_nmos w=1u l=0.6u

* GATE CLAMP
* Holds the pass gate at VIN until release; 10 um overpowers the 20 uA tail
* and follows a 1 us VIN ramp into 20 pF of gate load.
XMCL gate clamp_n vin vin sg13_hv_pmos w=10u l=0.5u

* LINE-STEP PULL-UP
* On a fast VIN rise the gate must follow VIN, but the amplifier slews it at only
* I_tail/(Cc + Cgd). Cslew holds pslew while VIN rises, so XMPU sources 20x the
* diode's current, about 20*Cslew*dVIN/dt (40 pF times the slope), into the gate.
* At rest it adds 20 x 25 nA, trimmed out with the offset.
XMSS pslew nbias vss vss sg13_hv_nmos w=0.5u l=4u    ; 1/80 unit, 25 nA
XMSD pslew pslew vin vin sg13_hv_pmos w=1u l=1u
XMPU gate pslew vin vin sg13_hv_pmos w=20u l=1u
XCSLEW pslew vss cap_cmim w=36u l=36u      ; 2 pF

* ESTIMATED WIRE LOADS
Cw_fb fb vss 20f
Cw_diode diode vss 10f
Cw_tail tail vss 10f
Cw_gate gate vss 50f
.ends rolvo_ea
