# Design failures

Each failure met while building the circuit, with its cause and fix. Figures are from schematic runs.

## Bias current moved 6 % over the input range
- Symptom: with a W 20 µm, L 2 µm unit, the bias current rose 6.3 % from 1.6 to 3.3 V at tt. A PMOS mirror of L 8 µm only brought it to 6.1 %.
- Cause: DIBL of the wide NMOS, whose drain follows VIN, adds straight to the small drop across R.
- Fix: unit of W 40 µm, L 4 µm, which gives 3.1 %.

## First bias resistor gave 2.9 µA
- Symptom: rppd of 100 µm gave 2.9 µA a branch against 2 µA.
- Cause: the diode runs in moderate inversion, so R carries about 1.3 times Vt·ln 8.
- Fix: length set in simulation to 137 µm.

## Start-up stack outside the model's range
- Symptom: the first start-up pull-up used PMOS of L 50 µm, beyond the 10 µm to which the kit's hv model is fitted.
- Cause: a long device was the easy way to a 0.15 µA pull-up.
- Fix: 28 devices of W 0.3 µm, L 10 µm in series, 0.15 µA at ff, 3.3 V, −40 °C.

## fb pole at 2.5 MHz
- Symptom: with 1000 µm divider switches and the 4.8 kΩ segment next to VOUT, the fb pole fell to 2.5 MHz at code 8, slow_cold.
- Cause: the channel capacitance of the on switches sat below a large segment.
- Fix: the smallest segment next to VOUT and 400 µm switches, which put the pole at 15.7 MHz.

## PSRR at 100 kHz with 1.3 dB of margin
- Symptom: psrr_100k was 21.3 dB at slow_cold with a 16 µA tail.
- Cause: the crossover at slow_cold was 1.23 MHz, as the first review predicted.
- Fix: 20 µA tail (10 bias units), 22.8 dB.

## Clamp released 3 µs after the bias started
- Symptom: at fast_hot the gate clamp let go 3 to 4 µs after the bias started, against the 10 µs the start-up plan needs.
- Cause: 0.25 µA into 2 pF reaches the skewed inverter's low threshold quickly.
- Fix: 50 nA (a 1/40 unit), 14.9 µs at fast_hot and 46 µs at slow_cold.

## Output near 1.32 V on a fast input rise
- Symptom: VIN from 1.6 to 3.3 V in 1 µs took VOUT to 1.3198 V at slow_cold, 0.2 mA, with a 10 times pull-up on a 50 nA diode.
- Cause: the pull-up supplied about 20 pF worth of current, short of Cc plus Cgd.
- Fix: a 20 times mirror on a 25 nA diode, 1.287 V worst.

## Closed-loop operating point not found
- Symptom: `op` on the closed loop failed gmin and source stepping at tt and slow_cold, and ngspice's transient fallback (10 µs) left the bias off or the clamp on. Nodesets on the main nodes did not help.
- Cause: the beta multiplier's start-up and the release delay are dynamic, and with a weak start-up the bias has a fold that DC stepping cannot cross. ngspice's own transient operating point (`optran`) failed with "timestep too small" at step sizes that changed from case to case; with plain capacitors in place of cap_cmim it passed, so the 55 mΩ series resistor inside the kit's MIM model makes its step control stiff.
- Fix: the small-signal benches (`loop`, `psrr`) run as one command, `rolvo/acbench.py`. It settles the deck by an ordinary transient from a 10 µs supply ramp, writes the node voltages with `wrnodev`, and starts the AC deck's operating point from them as nodesets; the operating point then converges at once, and each deck checks that VOUT is in regulation. The clamp's release node also got a latch (XMIH), which gives the release hysteresis.

## Dropout sweep failed at −40 °C
- Symptom: the DC sweep of VIN failed its first operating point at −40 °C.
- Cause: as above.
- Fix: dropout is a transient with VIN ramped down at 7 mV/µs, slow against the loop.

## Load current not saved
- Symptom: the load-step deck stopped with "no such function as i".
- Cause: ngspice has no branch current for a current source.
- Fix: the deck saves `@iload[current]`.

## Output dip on a fast input fall (open)
- Symptom: VIN from 3.3 to 1.6 V in 1 µs takes VOUT down to 0.23 V at slow_cold and 10 mA.
- Cause: the gate must fall 1.7 V, and only the tail current pulls it down.
- Fix: none yet. A pull-down that acts on the output's fall needs VOUT inside the amplifier.
