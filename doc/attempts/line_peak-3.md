# line_peak, attempt 3

Case: as in attempt 1.

Change: the restore's detector made twice as fast (XMSM 8 µm against 100 nA) and its current doubled to 0.5 µA, with attempt 2's circuit otherwise.

Result (`signoff sim signoff/rolvo.toml line_step`, extracted core): 1.343 V at tt, 0.2 mA, no better than attempt 2, so the change was taken back.

Analysis: the overshoot comes from the first 0.3 µs of the rise, before the pull-up's diode carries its share, while pslew still holds about 0.4 V above its rest from the fall 1 µs before. The restore cannot remove 0.4 V from 2 pF within 1 µs without a current that, with the drawn core's slower detector, overshoots pslew the other way and takes the output below 0.92 V (the run behind the failure note on the pull-up's hold restore). A pull-up whose hold node is driven from ground rather than held by a capacitor would remove the memory of the fall; that is a change of the amplifier's line-step circuits that has not been made. The row stands pending with its best figure, 1.342 V.
