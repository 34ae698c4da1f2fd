# brownout_peak, attempt 1

Case: the `brownout` bench's dip from 3.3 to 1.3 V, held 10 or 20 µs at 10 mA and returned in 1 µs. With the re-arm at about 1.1 V the output rides the dip in dropout, with the gate at its floor, and on the return it follows VIN up until the gate has gained about 0.1 V on VIN.

Circuit: an over-voltage comparator on fb (1 µA tail, fb side half as wide as the vref side), driving a 4 µm PMOS onto the gate.

Result (`brownout` with `--schematic`): 1.297 V at ss, 105 °C, 1.283 V at tt. But `line_step` at slow_cold, 10 mA fell to 0.997 V, because the comparator and the pass device formed a relay loop with about 20 ns of delay and the output swung between 1.0 and 1.3 V. A stronger pull or hysteresis made the swings larger.

Finding: a relay cannot do this job around a pass device of 80 mS. The action on the gate must be proportional.
