.subckt rolvo_clamp vin vss nbias vref fb gate vout

* OVER-VOLTAGE BOOSTER
* Once fb passes vref by nUt ln 2 (20 to 30 mV, about 2 % of the output) the
* fb side of the pair outruns the mirror, and the excess flows through XMOD
* and 50 times over through XMOG into the gate. It is a current booster, not
* a comparator: a comparator driving the gate to VIN chattered with the pass
* device at 10 mA. 1.5 uA of tail gives it about 1 mS of gain up to 75 uA.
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

* RELEASE KICK
* When a short clears, the output climbs from near zero within 0.1 us while
* the gate still sits where the limit held it. Ck couples that rise onto kick,
* which turns XMK on once the output has risen about 0.6 V within the 0.27 us
* of Ck against Rk, and XMKG pulls the gate up. Slower rises (start-up,
* line and load steps) leave kick near ground.
XCK vout kick cap_cmim w=26u l=26u                  ; 1 pF
XRK1 kick krk vss rhigh w=0.5u l=100u              ; 0.27 MOhm a unit
XRK2 krk vss vss rhigh w=0.5u l=100u
XMK kp kick vss vss sg13_hv_nmos w=4u l=0.6u
XMKL kp vss vin vin sg13_hv_pmos w=0.5u l=4u
XMKG gate kp vin vin sg13_hv_pmos w=8u l=0.5u
.ends rolvo_clamp
