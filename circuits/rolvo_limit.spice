.subckt rolvo_limit vin vss nbias gate vcg isense

* CASCODE BIAS
XMRB vcg nbias vss vss sg13_hv_nmos w=5u l=4u     ; 1/8 unit, 0.25 uA through XMR from the output

* SENSE CURRENT, SCALED DOWN
XMX1 isense isense vss vss sg13_hv_nmos w=48u l=1u
XMX2 ld isense vss vss sg13_hv_nmos w=2u l=1u       ; 1/24 of the sense current

* THRESHOLD
* One bias unit (2 uA at tt) against 1/24 of the sense finger puts the limit
* at 600 x 24 = 14,400 units: about 19 mA at slow_cold and 40 mA at fast_hot,
* where the bias current is lowest and highest. It follows the bias, so the
* window between the two ends is the bias spread alone.
XMLB pth nbias vss vss sg13_hv_nmos w=10u l=4u      ; 1/4 unit, 0.5 uA
XMLR pth pth vin vin sg13_hv_pmos w=2u l=2u
XMLT ld pth vin vin sg13_hv_pmos w=8u l=2u          ; 4 x XMLR, one unit

* GATE PULL-UP
* Only the sense current above the threshold reaches XMLD, so in regulation
* the pull-up carries leakage. The excess is mirrored 40 times onto the gate,
* which must outrun the amplifier's 20 uA tail in a short; the limit then
* sits at the threshold plus 1/40 of the tail.
XMLD ld ld vin vin sg13_hv_pmos w=1u l=1u
XMLG gate ld vin vin sg13_hv_pmos w=40u l=1u
.ends rolvo_limit
