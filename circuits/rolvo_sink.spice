.subckt rolvo_sink vin vss nbias vref fbrate fbsink vout sg

* Drive for the output sink (XMSK in rolvo_pass). sg carries current into the
* sink's diode, XMSD, which the sink copies ten times. Two paths feed it:
* - the level path, a pair on fbsink (5 % under fb, so it balances at VOUT
*   1.26 V) against vref, which sinks in proportion to the over-voltage;
* - the rate path, which takes the output's rising edge through Cx and steers
*   it by fbrate (5.6 % over fb, VOUT 1.14 V) against vref. Above that level
*   a rise faster than about 0.1 V/us is met by a sink current of about 15
*   times the load capacitor's own, so a release is slowed before it passes
*   1.26 V. It sees no level and no slow change, so in regulation and in any
*   DC state only the level path can act.

* BIAS
XMRB pbias nbias vss vss sg13_hv_nmos w=1u l=4u       ; 1/40 unit, 50 nA
XMRP pbias pbias vin vin sg13_hv_pmos w=1u l=1u

* RATE INPUT
* rate sits at the diode's 50 nA level, so a rise of a few mV/ns puts a few
* uA through XMXD at once. A 2 um diode needed a 0.5 V rise before it carried
* the edge at tt and let the 5 us release pass 1.36 V.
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
XMLT leveltail nbias vss vss sg13_hv_nmos w=2.5u l=4u ; 1/16 unit, 0.125 uA
XML1 leveldrive fbsink leveltail vss sg13_hv_nmos w=4u l=1u
XML2 vin vref leveltail vss sg13_hv_nmos w=4u l=1u

* SINK GATE DRIVE
* Each path passes a bleed before its mirror, so that the rate input's
* 0.5 uA at rest (steered to ratedrive in regulation) and the level pair's
* share under 1.26 V never reach sg.
XME1 ratedrive ratedrive vin vin sg13_hv_pmos w=4u l=0.5u
XMB1 ratedrive pbias vin vin sg13_hv_pmos w=20u l=1u ng=2   ; 1 uA
XME1M sg ratedrive vin vin sg13_hv_pmos w=80u l=0.5u ng=8    ; 20 x
XME2 leveldrive leveldrive vin vin sg13_hv_pmos w=2u l=0.5u
XMB2 leveldrive pbias vin vin sg13_hv_pmos w=1.5u l=1u        ; 75 nA
XME2M sg leveldrive vin vin sg13_hv_pmos w=40u l=0.5u ng=4   ; 20 x

* 10 nA keeps the sink diode at the edge of conduction, 0.1 uA in the sink.
XMSGB sg pbias vin vin sg13_hv_pmos w=1u l=5u
.ends rolvo_sink
