# release_dip, attempt 1

Case: the `short` bench, a 1 Ω short held 20 µs and released over 1, 5 and 20 µs, at 0.2 and 10 mA. The row holds the lowest output in the 20 µs after the conductance reaches zero at 1.08 V or more.

Circuit: the output sink with the release kick of `rolvo_clamp` kept (exploration decks on the schematic, short bench's stimulus; the sink's rate path steered at 1.26 V).

| Corner | 0.2 mA, 1 µs | 0.2 mA, 5 µs | 10 mA, 1 µs | 10 mA, 5 µs |
|---|---|---|---|---|
| fast_hot | 0.906 V | 1.184 V | 0.683 V | 1.179 V |
| tt | 0.745 V | 1.016 V | 0.698 V | 1.008 V |
| slow_cold | 0.691 V | 0.881 V | 0.540 V | 0.744 V |

Finding: the kick pulls the gate to VIN as soon as the output climbs fast, which is while the output still recovers from the short, so the pass device turns off below the load. A kick of a quarter of the strength (XMKG 2 µm) still took the 1 µs release at fast_hot to 0.994 V (0.2 mA) and 0.754 V (10 mA). The kick was removed.
