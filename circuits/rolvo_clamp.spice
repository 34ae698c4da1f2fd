.subckt rolvo_clamp vin vss nbias vref fb gate vout

* OVER-VOLTAGE COMPARATOR
* The fb side is half the width of the vref side, so the pair balances with
* fb about nUt ln 2 above vref, 25 to 30 mV or 3 % of the output. Above it
* ovn falls and XMOG pulls the gate up. 1 uA of tail lets ovn fall within
* about 20 ns. XMOG is small on purpose, because a stronger pull drove the
* gate past its regulating level and the loop chattered.
XMOT ovtail nbias vss vss sg13_hv_nmos w=20u l=4u   ; 1/2 unit, 1 uA
XMOA ovn fb ovtail vss sg13_hv_nmos w=2u l=1u
XMOB ovd vref ovtail vss sg13_hv_nmos w=4u l=1u
XMOP ovd ovd vin vin sg13_hv_pmos w=1u l=1u
XMOQ ovn ovd vin vin sg13_hv_pmos w=1u l=1u
XMOG gate ovn vin vin sg13_hv_pmos w=4u l=0.5u

* RELEASE KICK
* When a short clears, the output climbs from near zero within 0.1 us while
* the gate still sits where the limit held it. Ck couples that rise onto kick,
* which turns XMK on once the output has risen about 0.6 V within the 0.27 us
* of Ck against Rk, and XMKG pulls the gate up. Slower rises (start-up,
* line and load steps) leave kick near ground.
XCK vout kick cap_cmim w=26u l=26u                  ; 1 pF
XRK kick vss vss rhigh w=0.5u l=100u                ; 0.27 MOhm
XMK kp kick vss vss sg13_hv_nmos w=2u l=0.6u
XMKL kp vss vin vin sg13_hv_pmos w=0.5u l=4u
XMKG gate kp vin vin sg13_hv_pmos w=4u l=0.5u
.ends rolvo_clamp
