# line_peak, attempt 1

Case: the `line_step` bench's rise from 1.6 to 3.3 V that comes 1 µs after a fall from 3.3 to 1.6 V (both edges 1 µs), on the extracted core.

Circuit: the pull-up's hold node (pslew) pulled down on a fall by the pull-down's current at about 0.6 of Cslew·dVIN/dt (XMPSR 1.2 µm), and a switched 0.25 µA restore that pulls pslew to its rest level whenever it sits above it.

Result (`signoff sim signoff/rolvo.toml line_step`, extracted core): 1.368 V at tt, 0.2 mA, against 1.32 V; three of six points over. The schematic gives 1.317 V at fast_hot, 0.2 mA.

Finding: after the fall, pslew still sits about 0.4 of the fall above its rest when VIN rises again, so the pull-up starts late.
