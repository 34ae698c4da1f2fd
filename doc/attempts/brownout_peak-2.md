# brownout_peak, attempt 2

Case: as in attempt 1.

Circuit: the over-voltage booster of `rolvo_clamp` as a current mirror: the pair's excess current above its offset (nUt ln 2) mirrored 100 times onto the gate through a 25 µm PMOS, with the mirror's node parked just above its threshold by a replica Vsg so that it needs no slew to start. An ideal pull-up of 100 µA over 100 mV with a 50 ns lag held the same dip to 1.29 V in a trial (schematic, ss, 105 °C).

Result: on the schematic the 1.3 V dip peaked at 1.309 V (ss, 105 °C) and every line step held. On the drawn core (`signoff sim signoff/rolvo.toml brownout`) it peaked at 1.335 V at the slow corner at 105 °C and 1.333 V at slow_cold, and the rise 1 µs after a fall at slow_cold, 0.2 mA dipped to 1.072 V against the 1.08 V of `line_rise_dip`.

Finding: on the drawn core the booster starts about 50 to 60 ns after the output crosses its trip, and by then the output has risen past 1.3 V. The same booster at 0.2 mA pulls the gate past its regulating level while the line-step pull-up carries it up with VIN.
