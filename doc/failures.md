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

## Output dip on a fast input fall
- Symptom: VIN from 3.3 to 1.6 V in 1 µs took VOUT down to 0.23 V at slow_cold and 10 mA.
- Cause: the gate must fall 1.7 V with VIN, and only the 20 µA tail pulled it through Cc (about 1.2 V/µs). The pass current then collapsed, and 200 pF follows it within tens of ns.
- Fix: a line-step pull-down in the error amplifier. A 1 pF MIM from VIN drives a ground-referred class-AB input, whose current is mirrored 16 times into the gate. A bleed makes it a dead zone below about 0.1 V/µs. The falling edge now holds 1.108 V at worst on the drawn core (own row line_dip).

## Pull-down with positive feedback
- Symptom: the first pull-down ran its input diode from vout. At 4.5 times instead of 4 times gain, the output peaked at 2.46 V on a fast fall at slow_cold and 0.2 mA.
- Cause: the diode node sat at vout minus a Vsg, so a rising vout drove more current through Cfall into the pull-down. That loop is positive once the gain times Cfall passes Cc, which couples vout back to the gate the other way.
- Fix: the input node is held from ground by two stacked NMOS diodes and a matching diode below it. At twice the nominal gain the output now overshoots to 1.67 V and recovers, with no runaway.

## Output dip on a fast input rise
- Symptom: VIN from 1.6 to 3.3 V in 1 µs took VOUT down to 0.67 V at slow_cold and 0.2 mA (0.74 V at 10 mA). The landed line_step bench printed only the lowest output of the whole record, which the falling edge set, so nothing showed it.
- Cause: the line-step pull-up at 20 times a 2 pF hold (40 pF) drove the gate ahead of VIN and cut the pass current.
- Fix: 14 times (28 pF). The rising edge now holds 1.098 V at worst and peaks at 1.301 V (own rows line_rise_dip and line_peak). At 10 times the peak reached 1.316 V.

## Pull-up dead after a fall
- Symptom: VIN from 3.3 V down to 0.7 to 1.2 V for 20 µs and back in 1 µs took VOUT to 1.84 V at tt, 1 mA. A rise 50 µs after a 1.7 V fall overshot to 1.71 V at slow_cold.
- Cause: after a fall the pull-up's hold node stayed above VIN and recovered at only 25 nA, about 100 µs. The pull-up was off on the next rise.
- Fix: the pull-down's mirror also pulls the hold node down, at about three quarters of Cslew·dVIN/dt, and a switched 0.25 µA restore brings it back to rest after any fall (later entries). Below 1.33 V the clamp re-arms (next entries).

## Brown-out overshoot
- Symptom: with the hold node mended, dips to 1.0 to 1.2 V still overshot to 1.4 to 1.57 V on the return.
- Cause: in such a dip the pass device is in triode with its gate at the amplifier's floor, so VOUT follows VIN within 0.2 µs of the return, before any pull-up can act. The clamp's release latch never re-armed.
- Fix: an under-voltage comparator empties the release capacitor while VIN is below a fixed fraction of VREF. The clamp then holds the gate at VIN and lets go a whole delay after VIN is back (own rows brownout_peak and brownout_time).

## Under-voltage threshold spread over corners
- Symptom: a first comparator set its threshold from a PMOS diode and an rhigh resistor against a bias copy. It tripped at 1.22 V at tt, not at all down to 0.6 V at fast_hot, and it flagged VIN as good again once the bias faded below 0.9 V.
- Cause: the threshold was a Vsg plus an I·R term. The Vsg spreads with process and temperature, and rhigh falls by about 30 % at fast_hot.
- Fix: the threshold is a ratio of matched rhigh units against VREF. The tap and VREF drive two matched NMOS with their sources at ground, compared through a PMOS mirror. It needs no bias current and no headroom above VREF.

## Under-voltage comparator current
- Symptom: with the comparator at VREF/0.75, the ground current rose from 34.0 to 39.1 µA at tt, and to 59.2 µA at fast_hot.
- Cause: the 1 µm by 4 µm reference device at 1.0 V of gate drive ran in strong inversion, and the 1.1 MΩ divider drew 1.6 µA at 1.8 V.
- Fix: a 0.3 µm by 10 µm pair and a divider of 0.27 MΩ units, which gave 35.0 µA at tt and 52.3 µA at fast_hot.

## Dropout sweep stopped at the re-arm
- Symptom: the dropout deck failed with "timestep too small" at VIN 1.315 V.
- Cause: once the clamp shut the pass device, the bench's ideal 10 mA sink drove the output negative.
- Fix: the bench's sink holds 10 mA down to 0.2 V and fades below it, as a real load does. The 2 % point is far above that.

## Layout: n-well enclosure of the well ties
- Symptom: twelve NW.e1 markers, n-well enclosure of the N+ well tie under ThickGateOx below 0.62 µm.
- Cause: the n-well reached only 0.4 µm past the ntap ring.
- Fix: a 0.7 µm margin. The gap between groups went to 3.5 µm, so the vin and vout wells stay 1.8 µm apart (NW.b1).

## Layout: small Metal1 pads
- Symptom: 56 M1.d markers, Metal1 area below 0.09 µm².
- Cause: on the 0.3 µm start-up PMOS, the 0.29 µm via pad merged with its strip came to about 0.086 µm².
- Fix: pads of 0.33 µm.

## Layout: short Metal4 trunk
- Symptom: one M4.d marker, Metal4 area below 0.144 µm².
- Cause: a port trunk with a single connection was one via long.
- Fix: every trunk is at least 0.3 µm long plus its end caps.

## Layout: P+ far from its well tie
- Symptom: one LU.a marker, P+ in an n-well more than 20 µm from an n-well tie.
- Cause: the 20 µm pull-up PMOS sat in the first row of a four-row vin group, and the ring's top ran above three start-up rows.
- Fix: the start-up chain got a group and ring of its own.

## Layout: stale drawing against a changed netlist
- Symptom: LVS reported 21 hv NMOS in the layout against 24 in the schematic.
- Cause: the GDS was older than a change to the amplifier's netlist. The script had refused the new netlist, because a device had no place in its table.
- Fix: the table was brought up to date and the layout rebuilt. The script stops on any device without a place and any place without a device.

## Re-arm threshold under the 10 mA dropout point
- Symptom: with the threshold at VREF/0.8 (1.25 V), a 20 µs dip to 1.26 V at 10 mA peaked at 1.392 V at fast_hot on the return (the fresh review's case F1).
- Cause: at 10 mA the gate already reaches its floor by VIN = 1.3 V, so dips between 1.25 and 1.3 V left it there unclamped.
- Fix: the threshold is VREF/0.75 (1.33 V). The dropout row at 10 mA then measures the re-arm, about 0.15 V, not the pass device's 0.09 to 0.10 V.

## Pull-down dead on the drawn core
- Symptom: on the extracted core the falling edge took the output to 0.655 V at slow_cold, 0.2 mA, where the schematic held 1.13 V.
- Cause: vbfall, the 50 nA bias of the pull-down's input, fell with VIN. Its current source's gate (pdelay, a 50 nA diode node) cannot follow a 1.7 V/µs fall, so the source stopped, and about 30 fF of wiring beside vin-following nets pulled vbfall down. Running the stack at 500 nA made the source's gate slower still (0.84 V).
- Fix: a 1 pF MIM holds vbfall, and the stack is back at 50 nA.

## Falling edge short on the drawn core
- Symptom: with everything else mended, the drawn core's falling edge reached 1.072 V at slow_cold, 10 mA, in the last 0.1 µs of the edge.
- Cause: the pull-down's gain of 16 against Cc plus Cgd and the drawn gate's wiring fell a little short.
- Fix: 18 times (XMPDN 18 µm), which gives 1.108 V. At 1.5 times the old gain the schematic still peaks at only 1.284 V on a fall.

## Brown-out to 0.4 V on the drawn core
- Symptom: after a 10 µs dip to 0.4 V, the drawn core overshot to 1.41 V at fast_hot on the return, where the schematic held 1.202 V.
- Cause: at 0.4 V the comparator's nA currents could not charge the 80 fF of wiring on its output within the dip, so the release capacitor kept 0.44 V. The release inverter reads that as released early in the return, and clamp_n, still at its pre-dip level, rose with VIN.
- Fix: the comparator's output pulls clamp_n down directly, and clamp_n can rise only while the bias runs (a PMOS in series with its pull-up, gated by the bias). The return now peaks at 1.202 V. After a dip to 0.4 V at tt and slow_cold the drawn core's clamp still lets go 1.4 to 3.8 µs after the return, not after its delay, and the output stays at or below 1.213 V (CI run). A bias-gated latch and a coupling capacitor on the inverter were tried against that and taken out again, because neither changed it on the drawn core.

## Hold-node restore stalled at a threshold
- Symptom: the first restore of the pull-up's hold node left it 0.15 V above rest at slow_cold, and a rise 1 µs after a fall peaked at 1.359 V.
- Cause: the restore was a PMOS with its gate at ground, which stops at its threshold, near the hold node's rest at VIN = 1.6 V, ss, −40 °C.
- Fix: an NMOS behind an inverter.

## Hold-node restore overshooting on the drawn core
- Symptom: with the NMOS restore, the drawn core's line steps reached 1.72 V and 0.92 V.
- Cause: on the drawn core the restore's detector node, a 50 nA comparison, lags by about 1 µs behind a fast fall. The full-strength restore then pulled the hold node far below its rest, and the pull-up copied that into the gate.
- Fix: the restore is limited to 0.25 µA, and the fall-proportional pull handles fast falls. The rise 1 µs after a fall still peaks at 1.343 V on the drawn core, and line_peak stands pending after three recorded attempts.

## Layout: side group shorted to the stack
- Symptom: after a MIM was added, LVS found uvtap merged with clamp_n and a Metal3 spacing error at (97.2, 81.9).
- Cause: the divider group beside the MIM column routes its Metal3 tracks right across the trunks, through the heights used by the stack's own tracks. The added MIM moved the group so that two tracks landed on one height.
- Fix: the script steps a side group up in 0.1 µm steps, at most 200, until its tracks keep a pitch from every stack track.

## Layout: small MIM shorted its plates
- Symptom: a 5 µm MIM made LVS find one cap_cmim short and its top-plate net merged with vin.
- Cause: the script takes the top plate out 3 µm below the MIM's top and the bottom plate 2 µm above its bottom, so on a 5 µm MIM both Metal5 straps land at one height.
- Fix: no MIM smaller than 8 µm. That device was later taken out of the circuit.

## Tester: operating points away from the power-up
- Symptom: the first trim bench at tt took four minutes on one die and then stopped. Its DC sweep at −40 °C fell back to a transient operating point and read VOUT near 0 V.
- Cause: the sweeps took their node voltages from the power-up at 27 °C and 1.8 V. At another temperature, or at 1.6 V, those nodesets do not lead ngspice's operating point to the regulating state (bias on, clamp released), so gmin and source stepping fail.
- Fix: the tester powers the die up by a transient at each temperature, and both sweeps of VIN start from 1.8 V, where the node voltages were taken. A run that falls back to a transient operating point, or reads VOUT outside 1.1 to 1.3 V, fails the bench. One die now takes 11 or 12 simulations and about 30 s.

## Dropout read on too fast a ramp
- Symptom: at slow_cold, 105 °C, the dropout bench gives 129.2 mV, while a DC sweep of the model's fitted re-arm puts the 2 % point near 158 mV.
- Cause: the bench lowers VIN at 7 mV/µs. The under-voltage comparator lags a falling VIN by about 4 µs, so the clamp shuts the pass device 28 mV of VIN later than it would at DC, and the figure reads low.
- Tried: falling to 1.5 V in 30 µs, or in 90 µs, and then by 1 mV/µs. The nominal dies then read 150.7 mV at 105 °C (30 µs fall) and 144.7 mV at −40 °C (90 µs fall) on the extracted core, and 157.7 and 154.3 mV on the schematic, about 4 mV short of DC. But both faster falls stopped the schematic at slow_cold, −40 °C with "timestep too small" (the nominal die and two of 30 samples at 30 µs, two samples at 90 µs), in the switching of the pull-up's hold-node restore as the fall begins. A fall at 7 mV/µs all the way down to the slow part would cost about 2.5 minutes of CI.
- Fix: none. The bench keeps its 7 mV/µs ramp, which runs on every sample of both netlists, and the dropout figures are read as about 28 mV below DC. The rows hold 300 mV with over 100 mV to spare either way.

## Tester: a power-up that stops at −40 °C
- Symptom: in a schematic run of the trim bench, 8 of 90 dies failed. Their power-up transient at −40 °C stopped with "timestep too small" near the clamp's release.
- Cause: the tester's power-up lets ngspice take steps of up to 500 ns, to keep a die within about 30 s. The other benches take at most 100 ns.
- Fix: a power-up that stops so is run again with steps of at most 100 ns. The failing die of tt, sample 20, then trims to VT 8 in 12 simulations.

## Release of a limited short overshooting at fast_hot
- Symptom: with the current limit alone, a 1 Ω short released over 1 µs took the output to 1.455 V at fast_hot, 0.2 mA (schematic). At 10 mA and at the other corners it stayed under 1.21 V.
- Cause: the limit holds the gate about 0.6 V below its regulating level at 40 mA. When the short's conductance falls through its last few per cent, the output climbs from 0.5 to 1.2 V within 60 ns, and Cc behind Rz cannot lift the gate that far that fast.
- Fix: the release kick in `rolvo_clamp`, a 1 pF MIM from the output onto an NMOS held at ground by 0.27 MΩ, which pulls the gate up once the output has risen about 0.6 V within a few hundred ns. The release then peaks at 1.22 to 1.24 V.

## Output shunt pulling the output down after a trip
- Symptom: a first output clamp sank the output through a 20 µm NMOS while a comparator on fb was tripped. After the short's release at fast_hot the output fell from 1.29 to 0.21 V within 50 ns.
- Cause: at VIN 3.3 V the shunt sank several mA, and the 0.25 µA comparator let go 50 ns after fb had fallen back.
- Fix: no shunt. The minimum load of 0.2 mA takes 200 pF from 1.32 back to 1.2 V within about 0.12 µs, and the divider alone within 2.4 µs.

## Clamp to VIN stranding the gate on a rising input
- Symptom: with the comparator's trip pulling the gate to VIN through an inverter chain, a rise of VIN 20 µs after a slow fall took the output to 0.745 V at slow_cold, 0.2 mA.
- Cause: the comparator let go 80 ns after the output had fallen back, with the gate at VIN. The line-step pull-up then carried the gate up with VIN, and the amplifier's 20 µA could not bring it back down while VIN still rose.
- Fix: the gate is never pulled all the way to VIN on a trip (next entries).

## Over-voltage comparator chattering with the pass device
- Symptom: a 1 µA comparator driving a 4 µm PMOS onto the gate held brown-out returns to 1.31 V, but on line steps at slow_cold and 10 mA the output swung between 1.0 and 1.3 V at about 70 ns a cycle.
- Cause: a relay with 20 ns of delay around the pass device, whose 80 mS at 10 mA moves the output by 0.15 V for 30 mV on the gate. A stronger pull-up or hysteresis made the cycles larger.
- Fix: a current booster instead of a comparator (next entry).

## Over-voltage booster too slow to start
- Symptom: a booster that mirrors the pair's excess current 100 times onto the gate left a 20 µs dip to 1.3 V at ss, 105 °C, 10 mA peaking at 1.352 V, the same as with no booster.
- Cause: in regulation the mirror's surplus held the booster's node at VIN, and the pair's microamps needed about 120 ns to swing it down by a threshold into a 100 µm gate.
- Fix: a replica Vsg parks the node just above the booster's threshold (XMOC, XMOE1, XMOE2), and the mirror is 50 times from a 0.5 µm diode. The same dip now peaks at 1.309 V, and no line step dips below 1.097 V (schematic).

## Slope detectors on the output
- Symptom: capacitive detectors of the output's rise, meant to catch a return from dropout within 20 ns, either did not fire (a 1 pF coupling into an NMOS diode biased at 6 nA) or fired on the recovery after a fast input fall and took the output down to 0.435 V (the same coupling biased near its threshold).
- Cause: at nanoamps the diode's resistance against 1 pF is microseconds, so the node follows the output until it has risen a quarter of a volt. Biased nearer its threshold, the detector cannot tell a return from dropout from the loop's own recovery.
- Fix: none of them is in the circuit. Only the release kick, which needs a rise of about 0.6 V, is kept.

## Sense finger reading low at VIN 1.6 V
- Symptom: at VIN 1.6 V the output kept within 2 % up to 60 mA at tt and fast_hot, though the limit held 28 and 40 mA in a short.
- Cause: the cascode XMC was ten times wider than its bias diode XMR but carried a hundred times its current, so the sense drain sat 0.25 V above the output. With 0.42 V across the pass device the sense finger was deeper in triode and read low.
- Fix: XMC a hundred times the W/L of XMR, so both run at about the same density at the limit.

## Limit spread over mismatch
- Symptom: over 30 mismatch samples at slow_cold the 2 % point at VIN 1.6 V ran from 13.9 to 20.1 mA (sigma 1.64 mA), and 6 samples missed 15 mA.
- Cause: the sense mirror, the threshold's PMOS mirror and the cascode's bias diode were all 1 to 2 um² devices at L = 0.5 to 1 um.
- Fix: those mirrors at L = 2 and 4 um, the 22:1 sense mirror as 22 fingers of its output device, and XMR at L = 1 um. Sigma fell to 0.97 mA, the worst sample reads 16.7 mA, and the two ends of the window now track better: 19.0 mA at slow_cold and 39.7 mA in the short at fast_hot (schematic), 37 to 42 mA over 30 samples there.

## Input current when a short first lands
- Symptom: for about 0.1 µs after the 1 Ω short closes, the input current peaks at 62 to 116 mA before the limit holds 20 to 43 mA.
- Cause: the output falls 1.2 V within 5 ns, and Cc pulls the gate down with it, so the pass device is briefly fully on. The limit's pull-up takes it back within about 0.15 µs.
- Fix: none in the circuit. The row `current_limit` holds the current the limit settles to, and the stretch row `limit_peak` prints the first peak against the same 50 mA.

## Tester: coarse sweep below 1.8 V
- Symptom: with the sweeps of VIN in 0.1 V steps, the trim bench stopped on "3 rows, at least 10 needed".
- Cause: the reader refuses a record of fewer than 10 rows, to catch a truncated file, and 1.8 to 1.6 V in 0.1 V steps gives 3.
- Fix: the sweep down to 1.6 V keeps its 0.02 V steps (11 rows). The sweep up to 3.3 V takes 0.1 V steps (16 rows), which still land on 2.5 and 3.3 V.

## Tester: temperature sweep in 5 °C steps
- Symptom: with the check temperatures reached by a DC sweep of temperature from 27 °C in 5 °C steps, the sweep of fast_hot, sample 17 fell back to gmin stepping, source stepping and a transient operating point between −30 and −35 °C, and ended with the bias off and VOUT near 0 V. The tester refused the run.
- Cause: on that die the detector of the hold-node restore switches at DC between −28 and −34 °C (pgo rises from 0.02 to 0.40 V), and a 5 °C step left Newton's first guess too far from the new point.
- Fix: steps of 1 °C, which kept all 90 dies in the regulating state. A run whose temperature sweep still needs stepping is repeated without it, and the die is then powered up at each temperature as before.

## Dropout ramp started at 1.6 V
- Symptom: with the die powered up at 1.6 V and the 7 mV/µs ramp started there, 6 of 30 schematic samples at slow_cold, −40 °C stopped with "timestep too small" near VIN = 1.39 V. The extracted core passed all 62 runs, within 0.55 mV of the ramp from 3.3 V.
- Cause: when a slow fall starts, the hold-node restore switches on and off for about 15 µs before it settles to a steady share of the fall (pgo near 0.6 V). From 3.3 V that happens far above the dropout point. From 1.6 V it was still switching there, and on the schematic the switching stopped the step control.
- Fix: the ramp starts at 1.8 V. The restore has settled by 1.7 V, 50 µs before the dropout point, and all 62 extracted runs pass within 0.5 mV of the ramp from 3.3 V. On the schematic one run in 62 still stops at the re-arm itself, the nominal die at −40 °C (from 2.2 V it was the nominal die at 105 °C), so which schematic run stops there follows small changes of the trajectory.

## Limit threshold tripping on a fast input fall
- Symptom: with the limit's threshold current sourced from a PMOS on VIN, a 1 µs fall of VIN from 3.3 to 1.6 V took the output to 0.96 V (`line_dip`).
- Cause: the PMOS's gate node lagged the falling VIN, so its current collapsed for the length of the edge and the limit read every load as over its threshold.
- Fix: the threshold is one bias unit sunk to ground at the comparison node (XMLB), against the sense current mirrored from VIN; a fall of VIN moves neither.

## Limit loop ringing with a hundredfold pull
- Symptom: with the limit's excess mirrored 100 times onto the gate, the input current in the 1 Ω short rang at about 3.3 MHz at fast_hot.
- Cause: the limit is a second loop around the pass device, through the sense finger and two mirrors, and at a hundredfold gain its crossover came near the mirrors' poles.
- Fix: 50 times (XMLG 12.5 µm against XMLD 0.5 µm). Row `limit_ripple` prints the ripple of the input current over the last 5 µs of the short, at most 1 mA.

## Light-load dips ridden through under a 1.1 V re-arm
- Symptom: with the re-arm at about 1.1 V, the fresh review's dips to 1.13 to 1.22 V at 0.2 and 1 mA returned with the output at 1.36 to 1.49 V.
- Cause: those dips leave the pass device fully on with the output a few mV under VIN, and the output follows the returning VIN until the booster has lifted the gate.
- Fix: the re-arm falls at about 1.25 V and rises at about 1.43 V (a ladder tap of 12/15 of VIN, 12/17 once tripped). Row `brownout_peak_light` holds 2 µs dips to 1.2, 1.27 and 1.3 V at 0.2 and 1 mA.

## Re-arm filter too slow on the drawn core
- Symptom: with 1 pF on the comparator's output, a 10 µs dip to 1.0 V at slow_cold passed the re-arm by on the drawn core. With 0.15 pF, a 2 µs dip to 1.2 V at tt left the output at 1.423 V on return (CI run), and 1.387 V at slow_cold with the capacitor taken out.
- Cause: the comparator swings its output on 0.1 to 0.6 µA. The drawn core added about 0.13 pF of wiring to that node, 45 fF of it from the mirror node on the next trunk, which swings the other way. The comparator then took about 2 µs to set, and the dip ended with it half way up.
- Fix: the output branch carries four times the current at the same threshold (XMUB as four 0.3 µm fingers, XMUQ 8 µm), the capacitor is gone, and the trunks of nets that sort together by name are interleaved, so each runs beside another block's net. The 2 µs dip to 1.2 V now restarts the output cleanly at every corner (peak 1.200 V).

## Return from dropout at 10 mA
- Symptom: a 20 µs dip to 1.3 V at 10 mA returned at 1.327 V at slow_cold and 1.324 V at the slow corner at 105 °C on the drawn core (three attempts on the booster and the pull-up, `doc/attempts/`).
- Cause: in dropout the amplifier winds the gate down to its floor, about 0.2 V, far below the 0.5 to 0.7 V the 10 mA needs, and the booster must lift all of that within the first 50 ns of the return.
- Fix: a follower from VIN with its gate on the output (XMFF, 32 µm NMOS) holds the pass gate no lower than one NMOS Vgs under the output. The same returns peak at 1.293 V and 1.289 V on the drawn core. The 10 mA dropout point rose from about 0.10 to 0.16 V, against the row's 0.30 V.

## Booster slow on the drawn core at light load
- Symptom: a 2 µs dip to 1.27 V at slow_cold, 0.2 mA returned at 1.331 V on the drawn core and 1.279 V on the schematic.
- Cause: the booster's output node took about 80 fF of wiring, 28 fF of it from its own mirror node on the neighbouring track, which swings the other way, and its 1.5 µA tail swung it 30 to 40 ns later than on the schematic. Taking those capacitors out of the extracted netlist gave 1.291 V; taking out only the 28 fF, 1.311 V.
- Fix: the interleaved trunks (1.321 V), and a track rule that keeps the booster's two nodes, and the re-arm's output and mirror, off neighbouring tracks where they overlap. The case now returns at 1.317 V (`signoff sim`, drawn core).

## No-load cycling with a stronger booster
- Symptom: with the booster's tail at 2 µA, or its pair at twice the width, the `iq` bench at slow_cold (no load, VIN 1.6 V) stopped on "not settled: 27.88 µA, then 26.89 µA". The output cycled between 1.12 and 1.23 V every 4.8 µs on the drawn core.
- Cause: at no load an overshoot past the booster's trip kicked the gate up to VIN, and the output then fell until the amplifier had wound the gate back down, far enough to overshoot again. On the drawn core the cycle sustained itself from a tail of 1.8 µA up; 1.65 µA and the committed 1.5 µA settle.
- Fix: the booster keeps its 1.5 µA tail and 3 and 4 µm pair; the light-load return was taken down by the track rule instead (entry above).

## Model refused a sound operating point
- Symptom: the `model` bench stopped with "blocks: the operating point did not converge from the settled nodesets", at slow_cold in one CI run and at fast_hot in the next.
- Cause: the operating point converged at once. The same deck's last analysis, a DC sweep of VIN through the re-arm, stepped gmin where the re-arm's hysteresis makes the sweep jump, and ngspice prints its notes on stderr, so the refusal could not tell which analysis they came from.
- Fix: the re-arm sweep runs as a deck of its own after the block runs. Only the blocks deck must be free of stepping, and the sweep's run must not fall back to a transient operating point.

## Model's Rz negative at fast_hot
- Symptom: after the core was redrawn, the model stopped at fast_hot with "Rz = -1228 is not positive".
- Cause: Rz's starting value was the mean of Re(−1/Y_go) over 1 kHz to 1 MHz. At 1 kHz about 1 nS between vout and the gate outweighs Cc there, and it drove the mean negative.
- Fix: the start comes from the median over the band's top decade (100 kHz to 1 MHz). The fit itself, over all three admittances, is unchanged; the model's phase margin agrees within 1.7° at every corner.

## Layout: a tall follower in the middle of a row
- Symptom: `make rules` failed LU.b in the NMOS limit group, with N+ 26.7 µm from a tie.
- Cause: the 32 µm follower, drawn as one finger, stood in the middle of a row whose tall devices must sit at the ring's sides.
- Fix: four fingers of 8 µm.

## Small-signal settle cut too short
- Symptom: with the settle before each small-signal run shortened from 250 to 150 µs, 4 of 8 schematic PSRR samples at slow_cold stopped on "Transient op finished successfully".
- Cause: at 150 µs those samples had not settled, and their nodesets no longer led the operating point straight to regulation.
- Fix: the settle keeps 250 µs.

## Small-signal settle stopped by the time step
- Symptom: with the settle taken in steps of up to 500 ns, 3 of the 30 PSRR samples at slow_cold stopped at about 75 µs with "timestep too small" (trouble with node vref) on the drawn core.
- Cause: a long step ran into the clamp's release, where the gate and the release latch switch within nanoseconds, and the step control could not recover.
- Fix: such a settle runs once more in steps of up to 100 ns, as the tester's power-up already does. All 30 samples then give the figures of the 100 ns settle, and all other runs keep the saving.

## Output dip after a fast input rise at the slow corner at 105 °C
- Symptom: VIN from 1.6 to 3.3 V in 1 µs took VOUT to 1.067 V at ss, 105 °C, 1.6 V (wcs passives), 0.2 mA on the drawn core, and to 1.071 V on the schematic. The same core held 1.093 V at −40 °C.
- Cause: to carry the edge's 3.4 µA, the 1 µm pull-up diode rose 0.62 V above its rest Vsg at 105 °C, against 0.47 V at −40 °C. When the edge ended, that charge on Cslew drained through the diode, and XMPU copied it into the gate: 30 µA 0.1 µs after the edge and 15 µA after 0.3 µs. With the output about 0.1 V low, the amplifier sank only about 20 µA net, so the gate went 42 mV past its regulating level and the output fell from 1.115 V at the end of the edge to 1.067 V. During the edge the 14 times pull-up (28 pF) already exceeded Cc and Cgd (about 19 pF) by about 15 µA. The hold node's restore stayed off throughout (pgo under 3 mV).
- Fix: XMSD 2 µm, which leaves 0.50 V over rest, and XMSM 8 µm so that the restore's detector stays at four times the diode. The pull-up is 12 times (XMPU 24 µm). The case now holds 1.109 V at 0.2 mA and 1.118 V at 10 mA on the drawn core. In a copy of the extracted netlist, 12 times on the 1 µm diode gave 1.099 V, and the 2 µm diode at 14 times gave 1.076 V on the first rise.

## Output sink behind a high-gain level detector
- Symptom: a 1 Ω short released over 5 µs at fast_hot, 0.2 mA made the output swing between 0 and 1.45 V every 200 ns for several microseconds (first sink, schematic, exploration decks under `build/`).
- Cause: the detector was a pair into a parked high-impedance node, followed by 4,000 times of current gain, so the sink went from nothing to its full 50 to 300 mA within 10 mV of its level. With the 200 pF load as the loop's other integrator and 10 to 20 ns in the chain, the sink over-corrected on every pass: 30 mA for 10 ns moves the output by 1.5 V. Stability needs the sink's gain times its delay to stay near the load capacitance, about 0.1 S for a few ns.
- Fix: the level path keeps a small gain (about 50 µA at 1.32 V), and a rate path, which sees the edge through a capacitor and needs no slewing node, does the fast work.

## Release kick against the release's dip
- Symptom: with the sink in and the kick kept, the lowest output after a 1 Ω short released over 1 µs was 0.68 V at fast_hot, 10 mA, and 0.75 V at tt, 0.2 mA; over 5 µs, 0.88 V at slow_cold (schematic).
- Cause: the kick pulls the gate to VIN as soon as the output climbs fast, which is while it still recovers from the short, so the pass device turns off below the load.
- Fix: the kick is gone. The rate path of the sink bounds the same release at 1.23 V at fast_hot, 0.2 mA (drawn core), where the kick held 1.20 V, and the 10 mA dip rises to 0.90 V.

## Rate path leaking into the sink during a recovery
- Symptom: with the rate path's pair on fbsink at 40 µm and 2 pF into a 2 µm diode mirrored 20 times, a release over 1 µs at fast_hot, 10 mA dipped to 0.89 V, and the sink stayed at several mA while the output climbed from 0.95 to 1.15 V.
- Cause: a recovery from a short rises at 15 to 65 mV/ns, which put up to 2.6 mA into the pair's tail. The vref side could not carry it at a gate drive of 1 V, the tail node fell towards ground, and the fbsink side, 0.2 V lower, took up to a quarter of it. After the edge the diode's own node held the current for 100 ns and more.
- Fix: a 10 times mirror from a 4 µm diode at 50 nA, a pair on fbrate, and a bleed of 1.5 µA before the sink gate's mirror. Larger rate gains bound the 1 µs release lower but ring after it (see the attempts on `release_dip`).

## Rate input that needed half a volt to start
- Symptom: a 1 Ω short released over 5 µs at tt, 0.2 mA passed 1.366 V while the same sink held 1.28 V at fast_hot (schematic).
- Cause: the rate input's diode was 2 µm at 6 nA. To carry the edge's 8 µA it had to rise about 0.5 V, and until then its node followed the output through the capacitor, so the sink started only once the output had passed 1.3 V.
- Fix: a 4 µm diode held at 50 nA.

## Sink on at the regulating level
- Symptom: in a DC sweep of the output the sink drew 6 µA at 1.21 V at tt and 14 µA at fast_hot, with the level path's threshold at 1.26 V.
- Cause: the rate input's rest current, 10 times 50 nA into the pair's tail, steers to the sink's side above 1.14 V, and it was larger than the bleed in front of the mirror, so part of it reached the sink's gate at rest.
- Fix: the rate path's bleed is 1.5 µA, three times its rest current, and the level path has a mirror and a bleed of its own. The sink now draws 0.2 to 0.3 µA up to 1.26 V at every corner.

## DC start from nodesets on the bistable parts alone
- Symptom: a transient deck started from a DC operating point with nodesets on the bias, the clamp's release latch and the re-arm only ended in ngspice's transient fallback with the gate at VIN and VOUT near 0 V, after about 20 s of CPU at tt on the drawn core. Nodesets on the output, gate and fb as well did not help.
- Cause: Newton steps from so few nodesets run to NaN in the start-up stack and the loop, since every other node starts at 0 V. Gmin stepping then stalls near 1 nS and source stepping stops at VIN 1.40 V (tt, the re-arm's rising threshold) or 0.69 V (slow_cold, the bias start-up): both cross a fold. With nodesets on every node of a settled power-up the operating point converges at once, but those include unnamed nets of the extraction.
- Fix: `benches/regulating.inc` adds holds beside the nodesets, currents that keep the latch at VIN, the re-arm output under 0.25 V and the bias above 0.35 V for the first nanosecond. Source stepping then reaches the regulating state at the three corners on both netlists, where none of the holds carries current. Gmin stepping is left out, since it still stalls.

## Holds scaled down by source stepping
- Symptom: with the holds driven from a voltage source `PWL(0 1 1n 0)`, source stepping at tt, VIN 1.6 V, 10 mA succeeded only when the Newton steps had run first, and a fixed ladder of 10 to 30 source steps failed.
- Cause: source stepping scales every independent source, the hold's among them, so the holds were weakest where the folds lie.
- Fix: the hold is a B source of time, which stepping leaves at full strength.

## Transient fallback landing in regulation
- Symptom: with most inner nets nodeset and Newton steps alone allowed, ngspice's transient fallback gave VOUT 1.19932 V against 1.19936 V from a DC operating point, so an output check alone would have passed it.
- Cause: the fallback integrates 10 µs from the nodeset values and leaves whatever has not settled by then.
- Fix: each DC-started deck runs `optran 1 0 1 10n 2u 1u`, so that a fallback starts from zero and ramps the sources over 1 µs, and a tracer (1 V through 1 GΩ into 1 mF) reads 1 V only after a DC operating point.

## Nodesets on inner nets of the extracted core
- Symptom: a nodeset on `v(xdut.xcore.xea.rel)` was ignored on the drawn core ("Nodeset on non-existent node").
- Cause: signoff renames a probe `xdut.x1.n` to `xdut.x1_n` only where `xdut` is an instance of the extracted cell at the top of the deck. The decks place `rolvo` at the top, so the core's nets stay `xdut.xcore.xea.rel` on the schematic and `xdut.xcore.xea_rel` in the extraction.
- Fix: the nodesets and holds are written under both names; the hold on the name that a netlist lacks makes it a node of its own, which carries nothing. The DC start's check reads only names common to both (VOUT, the gate, nbias, the tracer).

## Brace expression after a minus in a B source
- Symptom: the dropout bench read 336 mV at tt against 137 mV before.
- Cause: `time - {t0 - 40u}` in the sink's B expression became `time - t0 - 40u`, so the 10 mA sink came on 80 µs late.
- Fix: the sink's start is a parameter of its own, `{tsink}`.

## Bias hold above VIN in source stepping
- Symptom: the dropout bench at tt, −40 °C (a crossing outside CI) falls back to a power-up in every run; its source stepping stops at 11 % of the supplies.
- Cause: the bias hold keeps nbias above 0.35 V where the stepped VIN is only 0.2 V, a state the bias cannot reach.
- Tried: a level of 0.35 V or 0.1 V under VIN, whichever is lower. That run then converged, but the short at slow_cold, 0.2 mA, and the dropout at ff, −40 °C fell back instead.
- Fix: none. The hold keeps 0.35 V, with which no run at CI's corners has fallen back, and the crossing's runs power up after the refused start, at 1.6 to 1.9 times the CPU of a power-up alone.

## Small-signal DC start refused at slow_cold, 10 mA
- Symptom: the loop bench at slow_cold, 10 mA fell back to a power-up: its DC start by `op` stopped in source stepping at 18 % of the supplies and ended in the transient fallback.
- Cause: a plain `op` took a different path through source stepping from the transient's operating point, which converged from the same nodesets and holds in every case tried. The loop, psrr and trim decks set VIN only through their DC value, which a transient's operating point does not use.
- Fix: those decks take dcstart as the others do (`PWL(0 {vdd*dcstart} ...)`), and the small-signal benches and the tester take the operating point of a 1 ns transient. All six loads at slow_cold then start from DC.

## DC start against an unsettled power-up
- Symptom: the first peak of the input current in the short (`ipeak_ma`, a stretch row) came out 0.5 to 1.3 % higher from a DC start than after the power-up on the drawn core, and up to 2.1 % lower on the schematic. The return from a 2 µs dip to 1.27 V at fast_hot peaked 2.0 mV (0.2 mA) and 6.1 mV (1 mA) lower, and that from a 2 µs dip to 1.3 V at tt, 1 mA, 0.56 mV higher. Every other figure of the 178 deck runs compared (three corners, both netlists, and mismatch samples) stayed within 0.5 mV, 0.5 % or 0.03 µs.
- Cause: the limit's mirror node `xlim_ld` carries only leakage in regulation and is still settling when the power-up benches reach their event. At fast_hot it sat at 3.179 V 100 µs into the power-up, 3.215 V at 250 µs and 3.231 V in the DC operating point. With the dip moved from 100 to 250 µs after the power-up, the 1 mA peak fell from 1.27936 to 1.27656 V, towards the DC start's 1.27326 V; the DC start's peak did not move when its dip was moved from 25 to 80 µs.
- Fix: none in the benches. A DC start gives the settled die's figures, and the power-up benches gave those of a die 100 µs after power-up.

## CI over its CPU budget with the sink
- Symptom: the `.ci/run` of the sink's sources on a clean clone took 273 CPU-minutes (user 270.5, system 2.8 by `time`) against 180, 266 of them in ngspice. The mismatch sets (ten of 30 samples) took 117, the trim 50 and the brown-outs 57.
- Cause: Magic lists every finger of the core's transistors as a device, so the drawn core simulated as 469 transistors (66 of them dummies tied to VSS) and 4,167 circuit equations, against 190 devices in its schematic. Loading the kit's model for each instance took 18 of the 24 s of a brown-out run at slow_cold; the sink added 57 fingers to that.
- Fix: `make extracted` merges the parallel fingers of Magic's netlist (`rolvo/fingers.py`): the same nets and size become one device with m equal to the count and the summed junction areas, and the dummies tied to VSS are left out. Every capacitor stays. `signoff/rolvo.toml` names it as the core's `extracted`, and signoff checks it against the schematic and Magic's capacitance. The core is then 130 devices and 1,794 equations. A brown-out run at slow_cold (no mismatch) took 6.9 s instead of 23.6 s of CPU, with the peak within 0.02 mV and the dip within 0.3 mV. In the full run of `signoff/rolvo.toml` ngspice took 84 CPU-minutes instead of 266, and of the figures without mismatch no voltage moved by more than 0.93 mV (`overload_peak`) and no other figure by more than 1.7 % (the µV and nA ripples by up to 2.5 %). A mismatch sample draws once for each merged device, as the schematic does for a multi-finger device, where before each finger drew on its own, so those samples are new draws.
