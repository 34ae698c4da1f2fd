.subckt rolvo_sink vin vss nbias vref fbrate fbsink vout sg

* BIAS
XMRB pbias nbias vss vss sg13_hv_nmos w=1u l=4u       ; 1/40 unit, 50 nA
XMRP pbias pbias vin vin sg13_hv_pmos w=1u l=1u

* RATE INPUT
* The output's rising edge reaches sg through Cx, steered by fbrate (5.6 %
* over fb, so VOUT 1.14 V) against vref. Above that level a rise of more than
* a few mV/us meets a sink current of about 20 times the load capacitor's
* own, so a release is slowed before it passes 1.26 V. The path sees no level
* and no steady state. rate sits at the diode's 50 nA, so a rise of a few
* mV/ns puts a few uA through XMXD at once; a 2 um diode at 6 nA needed a
* 0.5 V rise before it carried the edge at tt.
XCX vout rate cap_cmim w=36u l=36u                    ; 2 pF
XMXD rate rate vss vss sg13_hv_nmos w=4u l=1u
XMXB rate pbias vin vin sg13_hv_pmos w=1u l=1u          ; 50 nA
XMXM ratetail rate vss vss sg13_hv_nmos w=60u l=1u ng=6 ; 15 x the diode

* RATE STEERING
* Under fbrate's balance the edge goes to vin, so a recovery from a short is
* not slowed until the output nears its level.
XMA1 ratedrive fbrate ratetail vss sg13_hv_nmos w=40u l=1u ng=4
XMA2 vin vref ratetail vss sg13_hv_nmos w=40u l=1u ng=4

* LEVEL PAIR
* fbsink sits one unit under fb, so the pair balances at VOUT 1.26 V and
* sinks in proportion to the over-voltage above it.
XMLT leveltail nbias vss vss sg13_hv_nmos w=2.5u l=4u ; 1/16 unit, 0.125 uA
XML1 leveldrive fbsink leveltail vss sg13_hv_nmos w=4u l=1u
XML2 vin vref leveltail vss sg13_hv_nmos w=4u l=1u

* SINK GATE DRIVE
* sg carries current into XMSD in rolvo_pass, which the sink copies ten times.
* Each path passes a bleed before its mirror, so that the rate input's 0.75 uA
* at rest (most of it steered to ratedrive in regulation) and the level pair's
* share under 1.26 V never reach sg. The rate bleed holds 1.4 times that share
* at every corner; more margin delays the rate path, and a 2 us dip to 1.27 V
* at slow_cold, 0.2 mA then returns above 1.32 V.
XME1 ratedrive ratedrive vin vin sg13_hv_pmos w=4u l=0.5u
XMB1 ratedrive pbias vin vin sg13_hv_pmos w=20u l=1u ng=2   ; 1 uA
XME1M sg ratedrive vin vin sg13_hv_pmos w=80u l=0.5u ng=8    ; 20 x
XME2 leveldrive leveldrive vin vin sg13_hv_pmos w=2u l=0.5u
XMB2 leveldrive pbias vin vin sg13_hv_pmos w=1.5u l=1u        ; 75 nA
XME2M sg leveldrive vin vin sg13_hv_pmos w=40u l=0.5u ng=4   ; 20 x

* 10 nA keeps the sink diode at the edge of conduction, 0.1 uA in the sink.
XMSGB sg pbias vin vin sg13_hv_pmos w=1u l=5u
.ends rolvo_sink
