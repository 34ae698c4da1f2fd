# release_dip, attempt 2

Case: as in attempt 1, at fast_hot, 0.2 mA, released over 1 µs (exploration decks, schematic).

Circuit: the kick removed; the sink's rate path steered at 1.26 V and mirrored 5, 10 and 20 times from its input diode, with a bleed of 0.3 or 1.5 µA before the sink gate's mirror.

| Rate mirror | Bleed | Peak | Lowest after the release |
|---|---|---|---|
| 5 times | 0.3 µA | 1.368 V | 1.110 V |
| 5 times | 1.5 µA | 1.378 V | 1.119 V |
| 10 times | 0.3 µA | 1.306 V | 1.063 V |
| 10 times | 1.5 µA | 1.319 V | 1.067 V |
| 20 times | 0.3 µA | 1.222 V | 1.014 V |
| 20 times | 1.5 µA | 1.237 V | 1.013 V |

At 10 mA the same release dipped to 0.90 to 0.94 V in every variant, and to 0.939 V with the weakest sink tried.

Finding: a stronger rate path bounds the peak lower and rings deeper after it, since its gain over the load capacitance is above one while its chain lags by a few ns. At 10 mA the dip does not come from the sink. While the output recovers from the short, its rise couples through Cc onto the gate and cuts the pass current below the load, and the amplifier's 20 µA tail restores the gate at about 0.5 V/µs. The committed circuit uses the 10 times mirror and the 1.5 µA bleed, steered at 1.14 V.
