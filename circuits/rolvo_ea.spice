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
XMI2P clamp_n rel_b relsrc vin sg13_hv_pmos w=2u l=0.5u
XMI2N clamp_n rel_b vss vss sg13_hv_nmos w=1u l=0.6u

* XMI2S lets clamp_n rise only while the bias runs, so the clamp holds whenever
* the bias is off, whatever rel holds. After a dip too deep for the
* under-voltage comparator, rel sits near the dip's VIN, which the inverter
* reads as released early in the return.
XMI2S relsrc pdelay vin vin sg13_hv_pmos w=2u l=0.5u

* UNDER-VOLTAGE RE-ARM
* Below VIN = 1.25 V the output cannot be held at 1.2 V, and on a return from
* there the pass device, fully on, would carry the output up with VIN. The
* divider tap then falls under vref, XMUA outruns XMUB and uvlo rises, which
* clamps the gate and empties Crel: the clamp lets go only a whole delay after
* VIN is back. With uvlo high XMUH opens and the tap drops from 12/15 to 12/17
* of VIN, so VIN must climb past about 1.42 V to clear it. That hysteresis
* covers a source drop of 10 mA in 10 Ohm together with 40 mV of ripple.
* Above the threshold a dip is ridden through in dropout, and the output
* booster (rolvo_clamp) bounds its return. A first threshold of 1.1 V left
* dips to 1.13 to 1.22 V at light load to ride through, and their returns
* overshot to 1.4 V. The comparison needs no bias current, so it acts while
* the bias fades; below that rel follows VIN down.
XRUV1 vin uvs1 vss rhigh w=0.5u l=100u       ; 0.27 MOhm a unit, 4.6 MOhm in all
XRUV2 uvs1 uvs vss rhigh w=0.5u l=100u
XRUV3 uvs uvt1 vss rhigh w=0.5u l=100u
XRUV4 uvt1 uvt2 vss rhigh w=0.5u l=100u
XRUV5 uvt2 uvtap vss rhigh w=0.5u l=100u
XRUV6 uvtap uvb1 vss rhigh w=0.5u l=100u
XRUV7 uvb1 uvb2 vss rhigh w=0.5u l=100u
XRUV8 uvb2 uvb3 vss rhigh w=0.5u l=100u
XRUV9 uvb3 uvb4 vss rhigh w=0.5u l=100u
XRUV10 uvb4 uvb5 vss rhigh w=0.5u l=100u
XRUV11 uvb5 uvb6 vss rhigh w=0.5u l=100u
XRUV12 uvb6 uvb7 vss rhigh w=0.5u l=100u
XRUV13 uvb7 uvb8 vss rhigh w=0.5u l=100u
XRUV14 uvb8 uvb9 vss rhigh w=0.5u l=100u
XRUV15 uvb9 uvb10 vss rhigh w=0.5u l=100u
XRUV16 uvb10 uvb11 vss rhigh w=0.5u l=100u
XRUV17 uvb11 vss vss rhigh w=0.5u l=100u
XMUH uvs uvlo vin vin sg13_hv_pmos w=1u l=1u     ; shorts XRUV1 and XRUV2 while VIN is good
XMUA uvmir vref vss vss sg13_hv_nmos w=0.3u l=10u  ; 0.1 to 0.6 uA at vgs 1 V
XMUB uvlo uvtap vss vss sg13_hv_nmos w=1.2u l=10u ng=4
XMUP uvmir uvmir vin vin sg13_hv_pmos w=2u l=2u
XMUQ uvlo uvmir vin vin sg13_hv_pmos w=8u l=2u
XMRST rel uvlo vss vss sg13_hv_nmos w=2u l=0.6u
XMUC clamp_n uvlo vss vss sg13_hv_nmos w=2u l=0.6u  ; clamps at once, ahead of rel

* XMUB and XMUQ are four times XMUA and XMUP (XMUB as four 0.3 um fingers,
* for the same narrow-channel threshold), so uvlo swings on four times the
* current at the same threshold. With 1:1 and a 0.15 pF filter capacitor, a
* 2 us dip to 1.2 V at slow_cold left uvlo half way up on the drawn core, and
* the return, still riding through in dropout, overshot to 1.42 V. The
* comparator's own slew into about 0.13 pF of wiring and gates is the filter
* now (on the schematic, still at 1:1 but without the capacitor, uvlo rose
* within 0.4 us of a dip to 1.2 V at slow_cold). Dips above the threshold are
* ridden through, and the booster bounds their return.

* GATE CLAMP
* Holds the pass gate at VIN until release; 10 um overpowers the 20 uA tail
* and follows a 1 us VIN ramp into 20 pF of gate load.
XMCL gate clamp_n vin vin sg13_hv_pmos w=10u l=0.5u

* LINE-STEP PULL-UP
* On a fast VIN rise the gate must follow VIN, but the amplifier slews it at only
* I_tail/(Cc + Cgd). Cslew holds pslew while VIN rises, so XMPU sources 12x the
* diode's current, about 12*Cslew*dVIN/dt (24 pF times the slope), into the gate.
* At rest it adds 12 x 25 nA, trimmed out with the offset.
* When the edge ends, the charge that held the diode above its rest Vsg drains
* through the diode, and XMPU copies it into the gate, which no longer needs it.
XMSS pslew nbias vss vss sg13_hv_nmos w=0.5u l=4u    ; 1/80 unit, 25 nA
XMSD pslew pslew vin vin sg13_hv_pmos w=2u l=1u      ; 0.5 V over rest at 3.4 uA, ss, 105 C (0.62 V at 1 um)
XMPU gate pslew vin vin sg13_hv_pmos w=24u l=1u ng=2 ; 24 pF against about 19 pF of Cc and Cgd
XCSLEW pslew vss cap_cmim w=36u l=36u      ; 2 pF

* After any fall pslew would stay above VIN and recover at 25 nA, about 100 us,
* with the pull-up dead meanwhile. On a fast fall XMPSR pulls it down with the
* pull-down's current at about three quarters of Cslew*dVIN/dt, short of the
* full rate so that a mismatched die seldom drives it below its rest. XMSM copies XMSD's
* current against 50 nA: while pslew sits more than about 25 mV above its
* rest, pready is low and XMSR lets 0.25 uA (XMSL) pull pslew down, which
* tracks falls up to 0.12 V/us. The restore is slow on purpose, since the
* drawn core's pready lags by about 1 us and a stronger pull overshot pslew,
* which the pull-up then copied into the gate.
XMSM pready pslew vin vin sg13_hv_pmos w=8u l=1u    ; 4x XMSD, 100 nA at rest
XMSB pready nbias vss vss sg13_hv_nmos w=1u l=4u     ; 1/40 unit, 50 nA
XMSIP pgo pready vin vin sg13_hv_pmos w=0.5u l=1u
XMSIN pgo pready vss vss sg13_hv_nmos w=0.5u l=1u
XMSR pslew pgo slim vss sg13_hv_nmos w=1u l=1u
XMSL slim nbias vss vss sg13_hv_nmos w=5u l=4u      ; 1/8 unit, 0.25 uA

* LINE-STEP PULL-DOWN
* On a fast VIN fall the gate must follow VIN down, but the tail alone pulls it
* at only I_tail/(Cc + Cgd). Cfall pulls afall down with VIN, so XMFA conducts
* Cfall*dVIN/dt, which is mirrored 4x and again 4.5x into the gate. afall is held
* from ground (two diodes under vbfall, XMFR below it), never from vout: a
* diode run from vout let a rising vout draw more current through Cfall, which
* is positive feedback once the gain passes Cc. XMFR also restores afall after
* a rise. The bleed takes more than the rest current, so the pull-down is off
* at rest and in small signal and acts above about 0.1 V/us.
* Cvbfall holds vbfall through a fall. XMFB's gate (pdelay, a 50 nA diode
* node) cannot follow VIN down, so XMFB stops, and the wiring beside
* vin-following nets (about 30 fF in the drawn core) pulls on vbfall; without
* the capacitor the drawn core's pull-down died.
XCFALL afall vin cap_cmim w=26u l=26u         ; 1 pF
XMFB vbfall pdelay vin vin sg13_hv_pmos w=2u l=4u   ; 50 nA, copy of XMRD
XMFB1 vbfall vbfall fmid vss sg13_hv_nmos w=4u l=1u
XMFB2 fmid fmid vss vss sg13_hv_nmos w=4u l=1u
XCVBFALL vbfall vss cap_cmim w=26u l=26u      ; 1 pF
XMFA pfall vbfall afall vss sg13_hv_nmos w=4u l=1u
XMFR afall afall vss vss sg13_hv_nmos w=4u l=1u
XMFD pfall pfall vin vin sg13_hv_pmos w=4u l=1u
XMFC nfall pfall vin vin sg13_hv_pmos w=16u l=1u
XMFL nfall nbias vss vss sg13_hv_nmos w=12u l=4u    ; 0.6 uA bleed
XMFN nfall nfall vss vss sg13_hv_nmos w=4u l=1u
XMPDN gate nfall vss vss sg13_hv_nmos w=18u l=1u    ; 4x gave 1.072 V at slow_cold, drawn
XMPSR pslew nfall vss vss sg13_hv_nmos w=1.6u l=1u

.ends rolvo_ea
