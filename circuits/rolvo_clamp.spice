.subckt rolvo_clamp vin vss nbias vref fb gate vout

* OVER-VOLTAGE BOOSTER
* Once fb passes vref by nUt ln (4/3), about 10 mV above the park's share,
* the fb side of the pair (XMOA, 3/4 of XMOB) outruns the mirror, and the
* excess flows through XMOD and 60 times over through XMOG into the gate. It
* is a current booster, not a comparator: a comparator driving the gate to VIN
* chattered with the pass device at 10 mA. The tail is 1.5 uA because at no
* load, slow_cold, VIN 1.6 V a stronger booster (1.8 uA and up, or the pair
* at twice the width) kicked the gate up to VIN, and the output then cycled
* between 1.12 and 1.23 V every 4.8 us on the drawn core.
XMOT ovtail nbias vss vss sg13_hv_nmos w=30u l=4u   ; 3/4 unit, 1.5 uA
XMOA ovn fb ovtail vss sg13_hv_nmos w=3u l=1u
XMOB ovd vref ovtail vss sg13_hv_nmos w=4u l=1u
XMOP ovd ovd vin vin sg13_hv_pmos w=1u l=1u
XMOQ ovn ovd vin vin sg13_hv_pmos w=1u l=1u
XMOD ovn ovn vin vin sg13_hv_pmos w=0.5u l=2u
XMOG gate ovn vin vin sg13_hv_pmos w=15u l=1u

* In regulation the mirror's surplus would pull ovn up to VIN, and the next
* trip would wait while the pair's microamps swing it back by a threshold.
* XMOC sinks that surplus instead and parks ovn just above XMOD's threshold,
* one replica Vsg (XMOE1, ten times XMOD) below VIN, so XMOG leaks a few tens
* of nA at rest and is on within 10 to 20 ns of a trip.
XMOE1 epark epark vin vin sg13_hv_pmos w=5u l=2u
XMOE2 ppark ppark epark vin sg13_hv_pmos w=1u l=1u
XMOR ppark nbias vss vss sg13_hv_nmos w=1u l=4u      ; 1/40 unit, 50 nA
XMOC vss ppark ovn vin sg13_hv_pmos w=4u l=1u

* DROPOUT FLOOR
* In dropout the amplifier pulls the gate towards ground, far below the level
* the load needs, and when VIN returns the output follows it up until the
* booster has lifted the gate back. XMFF, a follower from VIN with its gate on
* the output, holds the pass gate no lower than one NMOS Vgs under the output
* (0.40 V at slow_cold, 0.63 V at fast_hot with the output held at 1.2 V, in
* the model's block runs). In regulation the gate sits above the output and
* XMFF is off. 32 um: 16 to 64 um all took the return from a 20 us dip to 1.3 V
* at ss, 105 C, 10 mA from 1.297 to 1.27 to 1.28 V on the schematic; on the
* drawn core it fell from 1.324 to 1.290 V (CI run). The 10 mA dropout point
* rises to about 160 mV, about half the row's 300 mV.
XMFF vin vout gate vss sg13_hv_nmos w=32u l=1u ng=4
.ends rolvo_clamp
