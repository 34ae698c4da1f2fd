# brownout_peak, attempt 3

Case: as in attempt 1, on the drawn core.

Changes tried, each on a copy of the project with the core redrawn (`signoff sim` of `line_step` at slow_cold and fast_hot, 0.2 mA, and of `brownout` at the slow corner at 105 °C, 1.3 V, 10 mA):

| Change | 1.3 V dip, slow, 105 °C | Rise after a fall, slow_cold, 0.2 mA |
|---|---|---|
| booster trips at nUt ln (4/3) | 1.321 V | 1.040 V |
| as above, 15 µm pull (committed) | 1.326 V | 1.096 V |
| line-step pull-up 12 times, not 14 | 1.337 V | 1.101 V |
| both of the first and the third | 1.323 V | 1.074 V |
| booster tail 2 µA, pull-up 12 times | 1.332 V | 1.064 V |
| trip at nUt ln (4/3), 40 µm pull, pull-up 12 times | 1.321 V | 0.995 V |

Result: no change met both rows. The committed circuit gives 1.327 V at slow_cold and 1.324 V at the slow corner at 105 °C on the 1.3 V dip at 10 mA, 1.309 V on the 1.32 V dip, and 1.308 V over 30 mismatch samples on the 1.34 V dip; every other brown-out and every line step holds.

Analysis: the return needs about 4 pC on the gate within 50 ns of the output reaching 1.2 V. A faster or earlier booster delivers it, but the same booster acts on the rise that follows a fall at light load, where the line-step pull-up's hold node has not recovered, and it drives the gate past its regulating level there. Meeting both needs a pull-up that knows the gate sits at its floor (dropout) before the input returns, which is a change of the amplifier's line-step circuits that has not been made. The rows `brownout_peak` and `brownout_peak_hot` stand pending with their best figures.
