# release_dip, attempt 3

Case: as in attempt 1, at the three corners (exploration decks, schematic).

Circuit: the committed sink, plus an under-voltage pull on the gate: a pair of 0.25 µA on a divider tap against vref, balanced at VOUT 1.09 V, whose vref side is mirrored 800 times onto the gate, and which the current limit disables by stealing the mirror's input from its excess node (lc), so that it cannot fight the limit in a short. The rate mirror was 20 times.

| Corner | Peak, 0.2 mA, 5 µs | Lowest, 0.2 mA, 1 µs | Lowest, 10 mA, 1 µs | Lowest, 10 mA, 5 µs |
|---|---|---|---|---|
| fast_hot | 1.335 V | 1.200 V | 1.143 V | 1.198 V |
| tt | 1.300 V | 1.144 V | 1.030 V | 1.198 V |
| slow_cold | 1.231 V | 1.078 V | 0.908 V | 1.127 V |

With a first pull of 1 µA balanced at 1.14 V and mirrored 400 times, and the rate mirror at 10 times, the dips held at 1.12 V or more but for 1.022 V at slow_cold, 10 mA, 1 µs, and the 1 µs release at slow_cold, 0.2 mA peaked at 1.384 V.

Finding: the pull holds the pass device at the limit while the output recovers, so the output arrives at regulation with the whole limit current to spare, and the sink then has to take more than it can within the window (the 5 µs release at fast_hot rose from 1.305 to 1.335 V). The pull's tail and bleed also added about 0.3 µA at rest, over the ground-current budget. The pull was not committed. Holding the dip and the peak together needs the pull to hand the gate back to the amplifier near its regulating level, which the plan leaves to a later under-voltage fast path.
