# line_peak, attempt 2

Case: as in attempt 1.

Change: the fall-proportional pull of pslew raised to about three quarters of Cslew·dVIN/dt (XMPSR 1.6 µm), the restore unchanged.

Result (`signoff sim signoff/rolvo.toml line_step`, extracted core): 1.342 V at tt, 0.2 mA; three of six points over. The falling edge at slow_cold, 10 mA then dipped to 1.072 V, so the pull-down's output went from 4 to 4.5 times, which gave 1.108 V there and left the peak at 1.343 V. On the schematic the worst peak is 1.301 V.

Finding: a stronger fall-proportional pull was not tried further, because at this strength some mismatched dies at slow_cold already drive pslew below its rest, and the pull-up then fights the pull-down (the design review's case F4).
