.subckt rolvo_limit vin vss nbias gate vcg isense

* CASCODE BIAS
XMRB vcg nbias vss vss sg13_hv_nmos w=5u l=4u     ; 1/8 unit, 0.25 uA through XMR from the output

* SENSE CURRENT, SCALED DOWN
XMX1 isense isense vss vss sg13_hv_nmos w=84u l=2u ng=21   ; fingers of XMX2
XMX2 lp isense vss vss sg13_hv_nmos w=4u l=2u       ; 1/21 of the sense current
XMPA lp lp vin vin sg13_hv_pmos w=2u l=2u
XMPB lc lp vin vin sg13_hv_pmos w=2u l=2u

* THRESHOLD
* One bias unit (2 uA at tt) against 1/22 of the sense finger puts the limit
* near 600 x 22 = 13,200 units, 21 mA at slow_cold and 40 mA at fast_hot in a
* short, where the bias current is lowest and highest. With the output 2 %
* low at VIN 1.6 V the amplifier pulls less and the sense finger reads a
* little low, so the load can reach 19 mA at slow_cold. The threshold follows
* the bias, so the window between the two ends is the bias spread alone.
* Every mirror here runs at L = 2 to 4 um: at 1 um the 2 % point spread by
* 10 % (one sigma) over mismatch at slow_cold, and the two ends of the window
* tracked each other worse.
* The threshold sinks from lc on the ground side. A PMOS threshold source,
* biased from a 0.25 uA diode, lagged a fast fall of VIN, lost most of its
* current at slow_cold, and let the limit pull the gate up at 10 mA just as
* the line-step pull-down let go.
XMLB lc nbias vss vss sg13_hv_nmos w=40u l=4u ng=4  ; one unit
XMND lc lc vss vss sg13_hv_nmos w=1u l=1u
XMNG ld lc vss vss sg13_hv_nmos w=1u l=1u

* GATE PULL-UP
* Only the sense current above the threshold reaches XMND, so in regulation
* the pull-up carries leakage. The excess is mirrored 100 times onto the gate,
* which must outrun the amplifier's 20 uA tail in a short; the limit then
* sits 1/100 of the tail above the threshold, little more than when the
* amplifier pulls only part of its tail at the 2 % point.
XMLD ld ld vin vin sg13_hv_pmos w=0.5u l=1u
XMLG gate ld vin vin sg13_hv_pmos w=12.5u l=0.5u
.ends rolvo_limit
