Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each finding below is a failing case that they worked through, with its severity, the fix now in the design and the test or run that covers it. Figures name the run that made them. Unless a line says otherwise they come from the CI run ``signoff run signoff/rolvo.toml``, where the core (bias, amplifier, comp) is simulated from its extracted layout and the pass device and divider from their schematics.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At slow_cold the hv thresholds with body effect add to more than VIN, so transmission gates at 0.7 to 1.0 V conduct on neither side: a tap mux at fb puts a pole near the crossover, and Rz switches at the gate's level are off at every code.
     - blocks phase_margin and the Rz trim
     - fb is a fixed tap with no switch. Both trims short segments next to VOUT with PMOS switches whose source and n-well sit at VOUT, 400 µm (divider) and 1000 µm (Rz) wide. The smallest divider segment sits next to VOUT, which keeps the fb pole at 15.7 MHz at slow_cold.
     - Bench ``trim_switches`` in CI (own rows vt_switch, rz_switch, at most 100 Ω); ``loop`` at slow_cold. Figures below.
   * - R2
     - A pass device sized at −40 °C carries only 4 to 6 mA at ss, 105 °C and VIN 1.476 V, so dropout is about 400 mV.
     - blocks dropout at 105 °C
     - Sized at ss, 105 °C with the 0.55 V gate floor: 2.75 mA per mm there, so 6 mm (a 1.6 times margin) at L 0.5 µm.
     - ``dropout`` at slow_cold, −40 and 105 °C, with 30 mismatch samples, in CI. The pass device alone reaches 86.4 mV at −40 °C and 101.8 mV at 105 °C (schematic, before the under-voltage re-arm). With the re-arm at 1.33 V the 2 % point is the re-arm's: 117.1 and 129.2 mV, 152.8 mV in the worst sample. The bench's 7 mV/µs ramp runs about 4 µs ahead of the re-arm's comparator, so these read about 28 mV below DC. On a ramp of 1 mV/µs, outside CI, the nominal die read 144.7 and 150.7 mV.
   * - R3
     - A clamp released when the tail starts lets a 1 µs ramp couple the gate down through Cc, and VOUT peaks near 1.5 V (tt) and 2.3 V (fast_hot).
     - blocks startup_peak at ramp 1u
     - The clamp lets go only after a delay: 50 nA into 2 pF up to a skewed inverter, latched once released. The delay is 14.9 µs after the bias starts at fast_hot and 46 µs at slow_cold.
     - ``startup`` at 1 µs and 1 ms at every corner in CI: peak 1.2027 V (fast_hot, 1 ms), in regulation 62.8 µs after a 1 µs ramp at slow_cold. Over 30 mismatch samples at slow_cold and 1 µs the worst is 75.5 µs and 1.2079 V (own rows). Outside CI, ``make review-startup`` on the schematic before the core was drawn: ramps of 1, 2, 3, 5 and 10 µs at fast_hot all peaked at 1.2007 V, with release 14.9 µs after the bias starts in each.
   * - R4
     - At slow_cold gm1 falls to 0.92 of typical while Cc rises 10 %, and PSRR at 100 kHz falls to 20 to 21 dB.
     - about 1 dB on psrr_100k
     - The tail was raised from 16 to 20 µA (10 bias units), which lifted the crossover at slow_cold from 1.23 to 1.56 MHz and PSRR at 100 kHz from 21.3 to 22.8 dB.
     - ``psrr`` and ``loop`` at every corner in CI: 23.0 dB at slow_cold, 22.6 dB in the worst of 30 mismatch samples there. The unity-gain frequency at 1 mA is 1.57 MHz (slow_cold), 1.90 MHz (tt) and 2.33 MHz (fast_hot), from the loop command's log of the same run.
   * - R5
     - A plain binary search stops a whole step off, and a die beyond the range ends silently at code 0 or 15.
     - erodes the trimmed margin
     - The tester (``rolvo/tester.py``) reads the codes on both sides of the crossing after its search, keeps the nearer one, and flags an end code more than half a step off.
     - ``tests/test_tester.py``: VOUT(code) tables crossing at 0.2 and 0.8 of a step, beyond each end, within half a step of each end, a falling table, and garbled or missing readings. Bench ``trim`` in CI, 30 samples at each corner: no die flagged, residual at 27 °C at most 4.17 mV (tt, sample 6, where the step from VT 7 to 8 is 8.4 mV), trimmed output 1.1955 to 1.2042 V.
   * - R6
     - Shorting Rz leaves a right-half-plane zero near 50 MHz; the loop keeps 50° and the fault escapes.
     - blocks the fault check
     - The circuit fault is one Cc device on a misspelled node (``tests/faults/cc_misspelled.patch``). The Rz short stays a recorded run outside CI.
     - The faults check of ``signoff/rolvo.toml`` rebuilds the layout from the patched netlist, where the second MIM hangs from the gate alone, and must fail ``phase_margin``. Before it was entered, the patched copy gave 44.5° at fast_hot, 0.2 mA (71.1° without it), extracted core. At tt, 1 mA the model's phase margin moves from 104.3° to 80.6° with it, as the transistors' moves from 104.3° to 79.9° (``signoff sim signoff/rolvo.toml model --corner tt``, extracted core, fitted Cc 16.09 and 8.08 pF). The Rz short is in the table below.
   * - R7
     - A core drawn only for its own configuration would leave phase margin, PSRR and trimmed output on the schematic.
     - blocks rows on the extracted core
     - ``rolvo_core`` is a leaf cell of ``signoff/rolvo.toml`` from the start, and the small-signal benches take the core from the sign-off netlist.
     - The core is drawn and carries its ``layout`` key in ``signoff/rolvo.toml``. Every deck of the CI run includes ``rolvo_core, extracted by Magic``, and the report notes only the pass device and the divider as simulated from their netlists.
   * - R8
     - Signed figures fail a lone max by being negative; dropout against 1.200 V and a resistive load misstate the row.
     - blocks startup_time and dropout
     - t_reg_us is floored at zero, errors and undershoot are magnitudes, PSRR is a positive rejection, dropout is taken 2 % below the same die's output at 3.3 V with a 10 mA sink.
     - ``tests/test_measure.py``: known answers in both signs, a ramp that settles before it ends, garbled and missing inputs.
   * - R9
     - Dropping one substrate tie leaves every N+ area within 20 µm of another, so the kit's deck stays clean.
     - the layout fault could escape
     - The layout fault leaves out every tie of the NMOS guard ring.
     - The faults check of ``signoff/rolvo_core.toml`` applies ``tests/faults/nmos_ring_ties.patch``, which draws the bias group's ring without Activ, pSD and contacts. On a scratch copy the kit's DRC flagged LU.b on all 14 devices of the group, and ``rolvo/rules.py`` gave a worst distance of 47.56 µm against 20 µm. In CI both entries catch it. The clean core's worst LU.b distance is 14.90 µm.
   * - R10
     - 200 pF needs 24 MIM devices, 133,000 µm², and gives 180 pF at the best-case corner.
     - minor
     - The datasheet states the load's area and capacitance at each corner.
     - The benches load VOUT with the 24 devices of ``benches/fixture.inc`` (74.5 µm square, 5550 µm² each, 133,206 µm² in all). The ``model`` bench measures the load at each corner: 200.1 pF (tt), 220.0 pF (slow_cold, wcs) and 180.2 pF (fast_hot, bcs). ``doc/datasheet.md`` gives both.

Switch resistance for R1, from ``signoff run signoff/rolvo.toml``, bench ``trim_switches`` (largest switch that is on; none is on at VT 15 and RZ 7):

.. list-table::
   :header-rows: 1

   * - Corner
     - VT 0
     - VT 8
     - VT 15
     - RZ 0
     - RZ 3
     - RZ 7
   * - tt
     - 47.8 Ω
     - 47.7 Ω
     - none on
     - 19.0 Ω
     - 19.4 Ω
     - none on
   * - slow_cold
     - 52.9 Ω
     - 52.8 Ω
     - none on
     - 21.1 Ω
     - 21.6 Ω
     - none on
   * - fast_hot
     - 45.0 Ω
     - 45.0 Ω
     - none on
     - 17.9 Ω
     - 18.2 Ω
     - none on

Case of the second review
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - After start-up the clamp guards nothing. When VIN rises from 1.6 to 3.3 V in 1 µs, the gate must rise 1.7 V but the amplifier slews it at I_tail/(Cc + Cgd), so Cc carries the rest to VOUT, which rises far above 1.32 V.
     - overstresses the 1.2 V domain
     - A line-step pull-up in the error amplifier: a 25 nA PMOS diode whose gate node is held by 2 pF, mirrored 20 times into the gate, sources about 40 pF times the VIN slope during a fast rise and 0.5 µA at rest.
     - Bench ``line_step`` in CI, own row line_peak (at most 1.32 V) at every corner and at 0.2 and 10 mA: worst 1.287 V at slow_cold, 0.2 mA. The same runs with the pull-up taken out of a copy of the netlist peak at 1.514 V (tt, 0.2 mA), 1.484 V (tt, 10 mA), 1.819 V (slow_cold, 0.2 mA) and 1.354 V (fast_hot, 0.2 mA), which confirms the case. At half its present strength the pull-up still reached 1.3198 V at slow_cold.

The same bench also stepped VIN back down from 3.3 to 1.6 V in 1 µs, and there VOUT fell to 0.23 V at slow_cold and 10 mA. That case is S1 below. The pull-up is now 14 times a 2 pF hold rather than 20 times, because 20 times drove the gate ahead of VIN on the rise and took VOUT down to 0.67 V at slow_cold, 0.2 mA. No row printed that dip, since the bench's lowest output came from the falling edge.

Review of the first transistor-level circuit
--------------------------------------------

A review of the landed circuit, run outside CI, found two failures and four blind spots.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - VIN falls by 1.5 to 1.7 V in 1 µs while regulating. Only the 20 µA tail pulls the gate down through Cc, so the pass current collapses and the 200 pF output follows. VOUT reached 0.23 V at slow_cold, 10 mA.
     - the output collapses on a fast input fall
     - A line-step pull-down in ``rolvo_ea``. A 1 pF MIM from VIN drives the source of an NMOS held from ground by a two-diode stack (itself held by 1 pF), with a matching diode below that restores it after a rise. Its current is mirrored 4 and then 4.5 times into the gate, and a bleed makes a dead zone below about 0.1 V/µs, so the pull-down is off at rest and in small signal. No port changed.
     - Own row ``line_dip`` (at least 1.08 V) on ``line_step`` at every corner, 0.2 and 10 mA: 1.108 V at worst (slow_cold, 10 mA). Own row ``line_rise_dip`` on the same bench: 1.108 V. The bench loads the output with 1.2 V/iload. Runs outside CI with a constant 10 mA load fell below 1.08 V at slow_cold and at the slow corner at 105 °C, so ``line_dip`` does not hold for such a load.
   * - S2
     - VIN dips well below 1.6 V and returns in 1 µs. The clamp's latch stayed released and the gate sat at its floor, so VOUT overshot to 1.84 V at tt, 1 mA.
     - the output overshoots after a brown-out
     - An under-voltage comparator compares 0.75·VIN (a ratio of rhigh units) with VREF through two matched NMOS whose sources sit at ground, so it needs no bias current. Below 1.33 V it clamps the gate at once and empties the release capacitor, so the clamp lets go a whole delay after VIN is back. The clamp's pull-up works only while the bias runs, which holds the gate through dips too deep for the comparator.
     - ``brownout`` bench, own rows ``brownout_peak`` (at most 1.32 V) and ``brownout_time`` (at most 100 µs), at every corner. Dips to 0.4 V (the bias stops at every corner), 1.0 V (the bias keeps at least 60 % of its current) and 1.3 V, for 10 and 100 µs, at 1 and 10 mA: 1.2128 V and 49.6 µs at worst. On the drawn core, after the 0.4 V dips at tt and slow_cold, the clamp lets go 1.4 to 3.8 µs after the return rather than after its delay. At that depth neither the bias nor the comparator runs, and the release capacitor keeps about 0.5 V, which the release inverter reads as released early in the return. The output still stays at or below 1.213 V. The schematic waits the whole delay.
   * - S3
     - No row held what the codes do, so an inverted or swapped trim bit passed.
     - hides a trim failure
     - ``trim_switches`` prints each code's error against its design in steps: the top-to-bottom ratio against 0.152 + 0.006·code, and 16·Rz/Rrep against 13 + code.
     - Own rows ``vt_code`` (VT 0, 1, 2, 4, 8, 15) and ``rz_code`` (RZ 0, 1, 2, 4, 7), at most half a step: 0.45 and 0.24 steps at worst (fast_hot, code 0, where every switch is on). On a scratch copy with VT bits 1 and 2 and RZ bits 0 and 1 swapped, both rows failed at every corner (2.3 and 1.2 steps).
   * - S4
     - With Rz = (12 + code) dR and code 4 nominal, the trim covered an rppd error from −15.8 % to +33 %.
     - minor
     - Rz = (13 + code) dR, code 3 nominal (16 dR, four units, the same as the replica), which covers −20 % to +23 %. The trim holds Rz, not Rz·Cc.
     - ``rz_code`` above, and every bench at code 3.
   * - S5
     - ``iq`` compared two 10 µs means, which a sustained oscillation at no load would pass.
     - hides an oscillation
     - ``iq`` also prints the output's peak-to-peak in its last 10 µs.
     - Own row ``iq_ripple`` (at most 1 mV): under 1 µV at every corner.
   * - S6
     - The line-step circuits inject gate current that spreads with mismatch, and no PSRR run covered mismatch.
     - may take the PSRR margin
     - None needed.
     - Own rows ``psrr_dc_mismatch`` and ``psrr_100k_mismatch``, 30 samples at slow_cold: 64.9 dB and 22.6 dB at worst.

``rolvo/acbench.py`` now follows every include of a composed small-signal deck and refuses one that defines a subcircuit twice, and it no longer includes the cells that the sign-off netlist brings. ``tests/test_acbench.py`` shows the refusal with a cell defined inline and in an included file, and in other letter case.

Fresh review of the amplifier change
------------------------------------

The S1 and S2 repairs added a mode (the re-arm) and new circuits to the amplifier, so a reviewer that had no part in them was given the specification, the plan and the changed netlists. It worked start-up, brown-outs, both line edges, load steps and the loop at 0.2 mA, partly by hand and partly by simulation of a copy of the circuits as they stood then. These cases held: start-up at 1 µs and 1 ms, deep brown-outs at 1 mA, line steps at 1 µs, falls over 2 and 5 µs, slow rises, the loop (within 1° of the committed circuit, nothing new in the small-signal path), PSRR, dropout, a reference that arrives late, no-load current and leakage. The faults it showed:

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - With the re-arm at 1.25 V, a 20 µs dip to 1.26 V at 10 mA peaked at 1.392 V on the return (fast_hot), because at 10 mA the gate reaches its floor by 1.3 V.
     - high
     - The re-arm moved to VREF/0.75 (1.33 V). The dropout rows at 10 mA then measure the re-arm: 129 mV nominal and 153 mV in the worst sample, against 300 mV.
     - ``brownout`` now also runs 1.3 V dips and 10 mA: 1.2128 V at worst.
   * - F2
     - A rise 0.5 to 3 µs after a 1 µs fall peaked at 1.321 to 1.330 V (fast_hot, 0.2 mA), because the pull-up's hold node was still above its rest.
     - medium
     - A switched 0.25 µA restore returns the hold node to rest after any fall, with the fall-proportional pull at about three quarters. On the schematic the case peaks at 1.301 V. On the drawn core it still peaks at 1.343 V (tt, 0.2 mA).
     - ``line_step`` now has a rise 1 µs after a fall. Row ``line_peak`` stands in ``signoff/pending`` at 1.343 V, with three attempts recorded.
   * - F3
     - After a fall slower than the pull-down's dead zone, the hold node stayed up to 0.56 V above VIN for 120 to 240 µs, and a fast rise then peaked at 1.744 V (slow_cold, 0.2 mA).
     - high
     - The switched restore above, which tracks falls up to 0.12 V/µs.
     - ``line_step`` now has a 34 µs fall and a rise 20 µs later: 1.30 V at worst on the drawn core.
   * - F4
     - Over 30 mismatch samples at slow_cold, the fall-proportional pull drove the hold node below its rest in some dies, and the line-step dips fell to 1.042 V.
     - medium
     - None beyond F2's change. The pull stays at about three quarters of the full rate, which leaves the nominal die 25 % short of its rest.
     - No mismatch run of ``line_step`` is in CI. Outside CI, ``signoff sim`` of ``line_step`` with 10 samples at slow_cold, 0.2 and 10 mA, on the drawn core (a configuration under ``build/`` that adds sampled copies of the three line rows): lowest output after a fall 1.088 V, after a rise 1.094 V, both met. The highest output exceeded 1.32 V in 4 of 20 runs, up to 1.363 V, on the rise 1 µs after a fall that ``line_peak`` already holds pending.
   * - F5
     - A 1 to 10 mA load step 0.5 µs after a fast fall took VOUT to 1.028 V, and a 10 to 1 mA step before a fast rise to 1.331 V (slow_cold).
     - medium
     - None. The coincidence adds a 9 mA step to a 1.7 V/µs input edge. Its 172 mV lies within the 200 mV the specification allows for a load step alone, and the line rows are the project's own.
     - Recorded here only.
   * - F6
     - On the drawn core the pull-down's falling edge reached 0.841 V where the schematic held 1.13 V.
     - high for CI
     - The bias stack of the pull-down's input is held by 1 pF (see the failure notes).
     - ``line_dip`` on the drawn core in CI: 1.108 V.
   * - O1
     - 2 of 240 schematic dropout runs over mismatch stopped with "timestep too small" as the release node flipped.
     - observation
     - None.
     - In the CI run all 62 dropout runs on the drawn core finished.

Review of the regulator as built, and of the protection plan
-----------------------------------------------------------

A review of the regulator as built (before any protection) found P1 to P5, and the review of the plan for protection added Q3 and Q4. The fixes are the current limit (``rolvo_limit`` with a sense finger and cascode in ``rolvo_pass``), the output clamp (``rolvo_clamp``: over-voltage booster, release kick and dropout floor) and a new re-arm in ``rolvo_ea``. Figures are from the CI run ``signoff run signoff/rolvo.toml`` (core extracted, pass device and divider schematic) unless a line says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - 1 mA, VOUT shorted through 1 Ω for 20 µs and released over 1 µs: 738 mA at fast_hot, and VOUT peaked at 3.287 V on the release.
     - high
     - A sense finger of 1/600 with its drain held at the output's level by a cascode, 1/21 of its current against one bias unit, the excess mirrored 50 times onto the gate. The booster and the release kick bound the return (see P4 and the failure notes).
     - Own rows on ``short``: ``current_limit`` 38.5 mA at worst (fast_hot, 10 mA), ``current_limit_mismatch`` 41.3 mA over 30 samples at fast_hot, ``limit_ripple`` 0.13 µA, ``short_peak`` 1.2016 V (slow_cold, 0.2 mA). Stretch row ``limit_peak``: the first 0.2 µs still reaches 135 mA (slow_cold, 10 mA) while the limit takes over; no row gates it.
   * - P2
     - ss, 105 °C, 10 mA, 20 µs dips to 1.30 to 1.35 V: the return peaked at 1.327 to 1.354 V, and 11 of 30 mismatch runs passed 1.32 V.
     - medium-high
     - The gate at its floor is left as dropout; the booster bounds the return, and the dropout floor (XMFF) keeps the gate from winding down further than one NMOS Vgs under the output.
     - ``brownout_peak_near`` (1.32, 1.34, 1.37 V at 10 mA, every corner) 1.284 V; ``brownout_peak_hot`` (slow corner at 105 °C, dips 1.0 to 1.37 V) 1.290 V; ``brownout_peak_mismatch`` (1.34 V, 30 samples) 1.297 V; ``brownout_peak`` 1.299 V.
   * - P3
     - A slow input ramp with ripple made the output pulse 2 to 3 times, 18 times from a 5 Ω, 100 nF source; a 2 µs dip to 1.3 V reset the rail.
     - medium
     - The re-arm falls at about 1.25 V and rises at about 1.43 V (0.17 V of hysteresis); a dip above it is ridden through in dropout.
     - ``rearm_restarts`` 0 at every corner; ``glitch_dip`` 1.129 V and ``glitch_peak`` 1.247 V. The 5 Ω, 100 nF source is case G5 below.
   * - P4
     - ``line_peak`` 1.343 V on the drawn core (rise 1 µs after a fall).
     - medium
     - The booster acts on fb above about 1 % and pulls the gate up.
     - ``line_peak`` 1.285 V (tt, 0.2 mA); it has left ``signoff/pending``.
   * - P5
     - 10 to 0.2 mA with 100 ns edges peaked at 1.48 to 1.50 V and dipped to 0.81 to 0.86 V.
     - minor
     - None in the circuit; the datasheet gives the response against edge time.
     - Stretch rows ``load_edge_peak`` and ``load_edge_dip`` (1 µs and 100 ns edges): with 100 ns edges the peak reaches 1.378 to 1.412 V and the dip 0.797 to 0.844 V; with 1 µs edges 1.259 V and 1.106 V at worst. The booster does not bound the 100 ns release under 1.32 V.
   * - Q3
     - The bias current is lowest at slow_cold and highest at fast_hot, so a limit set at the slow hot corner cuts the rated load at slow_cold.
     - medium-high
     - The window's ends are slow_cold and fast_hot, both under mismatch.
     - ``limit_headroom`` 20.2 mA at slow_cold, ``limit_headroom_hot`` 29.7 mA (slow corner, 105 °C), ``limit_headroom_mismatch`` 18.5 mA over 30 samples, all at least 15 mA; ``current_limit_mismatch`` at fast_hot above.
   * - Q4
     - A re-arm keyed on the gate at its floor would hiccup on a sustained sag at 10 mA.
     - medium
     - The re-arm keys on VIN (a ladder tap against VREF) below the amplifier's headroom. It sits at about 1.25 V rather than 1.1 V, because dips to 1.13 to 1.22 V at light load returned at up to 1.49 V (G1). The dropout rows now read the pass device with the floor's gate limit, not the comparator.
     - ``dropout`` 159.7 mV, ``dropout_mismatch`` 163.4 mV (slow corner, −40 and 105 °C); ``glitch_dip`` and ``rearm_restarts`` above.

Fresh review of the protection
------------------------------

The limit, the clamp and the re-arm add modes, so a reviewer that had no part in them was given the specification, the plan, P1 to P5, Q3 and Q4 and the changed netlists. It worked start-up, brown-outs at and just above the threshold, both line edges, the short and its release, a slow input ramp with ripple and the loop at 0.2 mA, on a copy of the circuits as they stood then (re-arm at about 1.1 V, a 0.15 pF filter, no dropout floor). The circuit changed after the review, so the last column gives the case on the present circuit and the run that gave it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Case the reviewer showed
     - Severity
     - Fix
     - Test or run, present circuit
   * - G1
     - Dips to 1.13 to 1.22 V at 0.2 and 1 mA rode through the 1.1 V re-arm and returned at 1.36 to 1.49 V.
     - high
     - Re-arm at about 1.25 V with 0.17 V of hysteresis; comparator output branch at four times the current, no filter capacitor, trunks interleaved and kept apart (failure notes).
     - ``brownout_peak_light`` (2 µs dips to 1.2, 1.27 and 1.3 V at 0.2 and 1 mA, every corner): 1.317 V at worst (slow_cold, 1.27 V, 0.2 mA), 2.7 mV inside the limit. The 1.2 V dips restart cleanly (1.200 V).
   * - G2
     - The 1.3 V dip at 10 mA still returned at 1.327 V (slow_cold) and 1.324 V (slow corner at 105 °C).
     - medium-high
     - The dropout floor (XMFF).
     - ``brownout_peak`` 1.299 V and ``brownout_peak_hot`` 1.290 V; both have left ``signoff/pending``.
   * - G3
     - The 1 Ω short released over 5 to 20 µs at 0.2 mA returned at 1.35 to 1.42 V.
     - medium
     - The output sink (H1 to H10 below). During a slow release the limit still sources its 23 to 39 mA as the output comes back, and the amplifier's wound-down gate and the booster take over only after the output has passed its level; the sink takes the excess.
     - ``short_peak`` (1, 5 and 20 µs, 0.2 and 10 mA, every corner): 1.280 V at worst (fast_hot, 20 µs, 0.2 mA), and ``release_peak_mismatch`` 1.311 V over 30 samples (fast_hot, 5 µs), ``signoff run signoff/rolvo.toml`` on the drawn core. Before the sink, ``make review-protection`` (a target since replaced by these rows) gave 1.435 V at fast_hot with 5 µs.
   * - G4
     - A 25 Ω overload released over 1 µs returned at 1.32 to 1.35 V, and over 100 ns at 1.52 to 1.57 V (schematic).
     - medium
     - The output sink; with 100 ns it is the fast load release of P5.
     - ``overload_peak`` (1 µs, 0.2 and 10 mA, every corner): 1.275 V at worst (fast_hot, 0.2 mA). The stretch row ``overload_peak_fast`` (100 ns) still misses: 1.331 V at fast_hot, 0.2 mA (``signoff run signoff/rolvo.toml``, drawn core). Before the sink, ``make review-protection`` gave 1.344 V with 1 µs and 1.685 V with 100 ns.
   * - G5
     - The re-arm's hysteresis, too small at fast_hot, let a ramp from a 5 Ω, 100 nF source start several times.
     - medium
     - 0.17 V of hysteresis.
     - The reviewer's ramp (0.95 to 1.6 V over 2 ms, ±20 mV at 20 kHz, 10 mA, 5 Ω and 100 nF), ``signoff sim`` on the drawn core outside CI: one start at every corner, first reaching 1.176 V at VIN 1.334 to 1.380 V.
   * - G6
     - The filter's comment gave a time the circuit did not have.
     - minor
     - The capacitor is gone; the comment says what sets the comparator's speed now.
     - ``circuits/rolvo_ea.spice``.
   * - G7
     - ``line_rise_dip`` at ss, 105 °C, 1.6 V crossed its limit (1.073 V), outside the CI corners.
     - medium
     - None.
     - Not re-run on the present circuit (``make crossings`` was not run after the protection). CI: 1.092 V at slow_cold, 0.2 mA.
   * - G8
     - ``loop`` at slow_cold, 0.2 mA, on the schematic: the AC operating point fell back to a transient one. The drawn core was fine.
     - minor (schematic only)
     - None.
     - Schematic column of the README, ``signoff sim … --schematic``.
   * - G9 to G17
     - Held: start-up at 1 µs and 1 ms, deep dips to 0.4 and 1.0 V, both line edges, the short's release over 1 µs, overloads of 20 to 60 Ω without ringing, the loop (about 2° lower on the schematic), the idle current (+1.74 µA at tt), the re-arm on a clean ramp, the 2 µs glitch.
     - none
     - None.
     - The rows above; the idle current is now 37.40 µA at tt, 2.23 µA above the 35.17 µA before the protection, within the 3 µA the plan allows.

Two costs of the protection show in rows that it was meant to leave alone. The booster's output transistor (XMOG) leaks at rest, a few tens of nA by design where its park works, and at slow_cold and VIN 1.6 V its two-diode park runs out of headroom, so the leak follows VIN: ``psrr_dc`` at slow_cold reads 58.5 dB, where the same schematic with XMOG left out reads 65.9 dB (``signoff sim … psrr --schematic``); the worst of 30 mismatch samples reads 50.3 dB, against 45 dB. At fast_hot the parked booster adds a path from fb to the gate: the phase margin at 0.2 mA falls from 71.6 to 69.8° on the schematic (a copy with XMOG left out against the committed circuit, ``signoff sim … loop --schematic``) and reads 66.9° on the drawn core, against 45°. A stronger booster (2 µA tail, or the pair at twice the width) made the output cycle at no load (failure notes), so the booster was not made stronger to win the last millivolts of G1.

Review of the protection as built, and the output sink
------------------------------------------------------

The protection as built bounded every event that the loop can follow, but not a release in which the pass device carries far more than the load for longer than a few nanoseconds: 30 mA of excess lifts 200 pF by 0.15 V/ns, and nothing that must first slew the 15 pF gate acts in time. The review that found this (H1 to H10) also spent the CI budget. The fix is the output sink (``rolvo_sink`` in the core, the sink device in ``rolvo_pass``), the release kick is gone, and the transient benches start from a DC operating point. Figures are from ``signoff sim signoff/rolvo.toml`` on the drawn core (pass device and divider schematic) unless a line says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - H1
     - A class-A detector within 1 µA moves a 2 pF sink gate by about 15 mV in the 32 ns between onset and the end of a 1 µs release.
     - high
     - The sink's rate path is class AB: its input is a 2 pF MIM from the output into a diode at 50 nA, and the edge's current, steered above VOUT 1.14 V, is mirrored 15, 20 and 10 times into the sink. At rest it carries 0.75 µA and the sink 0.1 µA.
     - ``short`` at fast_hot, 0.2 mA, released over 5 µs: 9.5 mA in the sink by the time the output reaches 1.24 V; the release peaks at 1.273 V. Rows ``short_peak`` and ``overload_peak`` at every corner.
   * - H2
     - A sink sized at slow_cold gives about 25 mA at 1.30 V at fast_hot, where the limit reaches 42 mA over mismatch.
     - medium-high
     - 1.2 mm at L 0.6 µm, 50 mA at 1.30 V with its gate at 1.3 V at fast_hot.
     - Rows at fast_hot; ``make crossings`` at ss, 105 °C, 1.6 V (below): short releases 1.295 V, the overload 1.286 V.
   * - H3
     - A bench started from a DC operating point cannot show a limit cycle that only a disturbance starts.
     - medium
     - ``iq``, ``startup``, ``core_start`` and ``rearm`` keep their power-up. Every DC-started deck takes 1 mA more load for 2 µs at 2 µs and records from 15 µs or later.
     - ``iq_ripple`` on a power-up at every corner.
   * - H4
     - A mismatch row "at the corner of the worst release" has no fixed point.
     - medium
     - Each mismatch row names its point.
     - ``release_peak_mismatch`` (1 Ω over 5 µs, fast_hot, 0.2 mA) and ``brownout_peak_light_mismatch`` (1.27 V for 2 µs, slow_cold, 0.2 mA), 30 samples each.
   * - H5
     - Thinning a sweep "where the last run shows it monotonic" can drop the worst brown-out.
     - medium
     - No point of a row was thinned. The dropout ramp stops once the output is under 1.1 V, past every point it reads; ``make dropout-full`` runs the whole ramp.
     - The rows' points in ``signoff/rolvo.toml``.
   * - H6
     - ``brownout_peak_light`` returns at 1.317 V on the nominal die and above 1.32 V on 13 of 20 mismatched dies.
     - high
     - The sink's rate path, with its bleed at 1.4 times the rate input's rest share so that it acts within about 20 mV of a slow rise.
     - ``brownout_peak_light`` 1.305 V; ``brownout_peak_light_mismatch`` 1.317 V in the worst of 30 samples (slow_cold).
   * - H7
     - ``line_rise_dip`` at ss, 105 °C, 1.6 V: 1.067 V.
     - medium
     - The pull-up's diode at 2 µm and the pull-up at 12 times (failure notes).
     - ``line_rise_dip_hot`` at the slow corner at 105 °C: 1.112 V.
   * - H8
     - The whole ``.ci/run`` took 209 CPU-minutes, 101 minutes on 2 cores.
     - high, budget
     - The transient benches, the small-signal benches and the tester start from a DC operating point of the regulating state (``benches/regulating.inc``), refused and run again from a power-up wherever the operating point falls back to a transient one or lands off regulation; the start-up record ends 120 µs after the ramp.
     - ``time bash .ci/run`` on a clean clone, in the README.
   * - H9
     - The 1 Ω short released over 5 µs at fast_hot peaks at 1.435 V, then the kick and the booster drive the gate to within 66 mV of VIN and the output dips to 1.042 V.
     - medium-high
     - The sink, and the kick removed.
     - ``short`` at fast_hot, 0.2 mA, 5 µs: 1.273 V and no lower than 1.200 V after it. ``release_dip`` at every release stays pending (below).
   * - H10
     - ``rolvo_limit.spice`` gave the mirror ratio as 100 and the threshold as 1/22.
     - minor
     - Left for the tidy-up of the netlists' comments.
     - None yet.

``release_dip``, the lowest output in the 20 µs after the conductance of the 1 Ω short reaches zero, stays in ``signoff/pending`` with three recorded attempts. On a release of 1 µs at every corner, and of 5 µs at tt and slow_cold, the output is still climbing out of the short when the release ends: its rise couples through Cc onto the gate and cuts the pass current below the load, and the amplifier's 20 µA tail takes the gate back at about 0.5 V/µs. An under-voltage pull on the gate that yields to the current limit held most of these dips above 1.08 V on the schematic, but the output then arrived at its level with the whole limit current to spare, and the 5 µs release at fast_hot rose to 1.335 V. The 25 Ω overload's releases (``release_dip_overload``) hold 1.11 V at worst.

Fresh review of the output sink
-------------------------------

The sink adds a block and ports (``rolvo_sink``; ``vss`` and ``sg`` on ``rolvo_pass``; ``fbrate`` and ``fbsink`` on ``rolvo_divider``), so a reviewer that had no part in it was given the specification, the plan, H1 to H8 and the changed netlists. It worked the releases at every corner and at ss, 105 °C, 1.6 V, the loop at 0.2 mA with the sink near its onset, start-up, the trim search, line steps and a no-load run, on the drawn core of the first committed sink. The sink changed after the review (a stronger rate mirror with a lower bleed, the core's groups reordered), so the last column gives the case on the present circuit.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Case the reviewer ran
     - Severity
     - Fix
     - Present circuit
   * - K1
     - ``release_dip`` had no figure: the short bench printed no ``vout_dip``. A plain minimum over the 20 µs reads 0.37 to 0.98 V on a 1 Ω release of up to 5 µs, because the output is still climbing out of the short; the reviewer proposed counting from the output's return to 1.176 V.
     - high
     - The bench prints ``vout_dip`` as the row is written, the lowest output in the 20 µs after the release ends. The row is kept as written, with the recovery inside it.
     - Pending with its attempts (above).
   * - K2
     - Releases at every corner and at ss, 105 °C, 1.6 V, nominal.
     - none
     - None.
     - Held: ``short_peak`` 1.298 V and ``overload_peak`` 1.286 V at worst over the CI corners and four crossings.
   * - K3
     - ``release_peak_mismatch``: 5 of 30 samples over 1.32 V (1.327 V).
     - high
     - The rate mirror at 15 rather than 10 times and its bleed at 1 µA rather than 1.5 µA.
     - 1.294 V in the worst of 30 samples.
   * - K4
     - At ss, 105 °C, 1.6 V the 1 µs release dips to 1.004 V after the output is back; the rate steering leaks at full current while fbrate lags the output by about 10 ns, and the sink holds 1 to 2 mA for 250 ns after the dip.
     - high
     - None beyond K3.
     - Part of ``release_dip`` (pending). ``make crossings``: 0.758 V at that crossing by the row's definition.
   * - K5
     - The 25 Ω overload released over 100 ns peaks at 1.367 V (fast_hot).
     - stretch
     - None.
     - ``overload_peak_fast`` 1.331 V at fast_hot (stretch row, printed).
   * - K6
     - ``brownout_peak_light`` rose to 1.323 V and its mismatch row failed 16 of 30 samples: while VIN is under 1.47 V the sink's drive did not start.
     - high
     - The rate path's bleed lowered to 1.4 times the rest share, so the path starts within about 20 mV of a slow rise; the sink's groups moved to the bottom of the core's stack, which took 15 fF off each of the booster's nodes.
     - 1.305 V nominal, 1.317 V in the worst of 30 samples.
   * - K7
     - The level path alone sinks 3 to 30 µA between 1.275 and 1.39 V, so about 20 µA of lasting excess passes 1.32 V.
     - medium
     - None. A lasting excess needs a class-AB level path, which the 1 µA budget did not leave room for. Every event of the rows has a rising edge that the rate path meets.
     - DC sweep of the sink alone: 0.08 to 0.24 µA up to 1.27 V, 1.5 to 15 µA from 1.28 to 1.40 V at the three corners.
   * - K8
     - Loop at 0.2 mA, three corners.
     - none
     - None.
     - Phase margin at fast_hot, 0.2 mA: 66.0°, about 1° under the core before the sink.
   * - K9
     - Start-up at 1 µs and 1 ms ramps.
     - none
     - None.
     - Peak 1.212 V at worst.
   * - K10
     - The trim search at VT 0 and 15 (1.152 and 1.240 V at tt).
     - none
     - None.
     - fbsink follows the code, so the sink stays at 0.09 µA during the search.
   * - K11
     - Ground current and line steps.
     - none
     - None.
     - 38.35 µA at tt, 0.95 µA over the core before the sink; ``line_dip`` 1.088 V at ss, 105 °C, 1.6 V, 10 mA.
   * - K12
     - Load edges.
     - none
     - None.
     - ``load_edge_peak`` 1.342 V and ``load_edge_dip`` 0.796 V with 100 ns edges (stretch), against 1.41 and 0.80 V before.
   * - K13
     - The divider's comment gave fbrate 10.4 kΩ over fb; the README still described the kick; the taps had no wire load.
     - minor
     - Comment corrected (5.6 kΩ), README rewritten, 20 fF on each tap.
     - ``circuits/rolvo_divider.spice``.

The reviewer also saw vref move by −22 and +14 mV while the sink fires in a 100 ns overload release at fast_hot, through the rate pair's 40 µm gate on vref. It did not run the circuit before the sink for comparison, so it is not counted as a fault.

Crossings
---------

``make crossings`` ran each block's short bench once outside CI, on the drawn core with the output sink: ``core_start`` (bias), ``trim_switches`` (both trims), ``loop`` and ``iq`` (amplifier, comp and pass at rest), ``line_step``, ``brownout`` and ``glitch`` (the line-step circuits and the re-arm), ``dropout`` (pass device), and ``short`` and ``limit`` (limit, clamp and sink). It runs at slow_cold and at four crossings that the ranges allow: ss at 105 °C and 1.6 V, ff at 105 °C and 1.6 V, ss transistors with bcs passives (−40 °C, 1.6 V) and ff transistors with wcs passives (105 °C, 3.3 V). Rows with their own temperature (``dropout``, ``line_rise_dip_hot``, ``brownout_peak_hot``, ``limit_headroom_hot``) also run at it at each crossing. The worst of each row:

.. list-table::
   :header-rows: 1

   * - Row
     - slow_cold
     - ss, 105 °C, 1.6 V, wcs
     - ff, 105 °C, 1.6 V, bcs
     - ss, −40 °C, 1.6 V, bcs
     - ff, 105 °C, 3.3 V, wcs
   * - Core current after the ramp, µA (≥ 10)
     - 19.3
     - 30.3
     - 38.9
     - 24.7
     - 32.2
   * - Phase margin, 0.2 to 10 mA, ° (≥ 45)
     - 82.8
     - 73.1
     - 67.0
     - 78.5
     - 71.5
   * - Dropout at 10 mA, −40 and 105 °C, mV (≤ 300)
     - 160.0
     - 160.0
     - 122.3
     - 155.2
     - 126.1
   * - Ground current, µA
     - 27.0
     - 40.5
     - 55.3
     - 37.0
     - 42.3
   * - Highest output on line steps, V (≤ 1.32)
     - 1.282
     - 1.300
     - 1.283
     - 1.285
     - 1.292
   * - Lowest output after a fall, V (≥ 1.08)
     - 1.097
     - 1.088
     - 1.103
     - 1.108
     - 1.093
   * - Lowest output after a rise, V (≥ 1.08)
     - 1.134
     - 1.112
     - 1.131
     - 1.143
     - 1.118
   * - Highest output after a brown-out, V (≤ 1.32)
     - 1.292
     - 1.298
     - 1.279
     - 1.282
     - 1.291
   * - Highest output after a 2 µs dip near the re-arm, V (≤ 1.32)
     - 1.305
     - 1.316
     - 1.292
     - 1.300
     - 1.303
   * - Back in regulation after a brown-out, µs (≤ 100)
     - 48.1
     - 27.5
     - 14.2
     - 29.4
     - 22.6
   * - Input current in a 1 Ω short, mA (≤ 50)
     - 23.0
     - 33.8
     - 41.6
     - 29.9
     - 30.0
   * - Output current at a 2 % fall, VIN 1.6 V, mA (≥ 15)
     - 20.2
     - 29.7
     - 36.8
     - 25.7
     - 28.8
   * - Highest output after a 1 Ω short released over 1, 5, 20 µs, V (≤ 1.32)
     - 1.233
     - 1.295
     - 1.298
     - 1.270
     - 1.286
   * - Highest output after a 25 Ω overload released over 1 µs, V (≤ 1.32)
     - 1.261
     - 1.286
     - 1.281
     - 1.262
     - 1.275
   * - Lowest output in the 20 µs after a 1 Ω release, V (≥ 1.08, pending)
     - 0.507
     - 0.758
     - 0.904
     - 0.650
     - 0.706
   * - Lowest output in the 20 µs after a 25 Ω release, V (≥ 1.08)
     - 1.110
     - 1.196
     - 1.197
     - 1.199
     - 1.196
   * - Highest output after a 25 Ω overload released over 100 ns, V (stretch)
     - 1.212
     - 1.296
     - 1.389
     - 1.229
     - 1.232
   * - Lowest output through a 2 µs dip to 1.3 V, V (≥ 1.08)
     - 1.124
     - 1.129
     - 1.142
     - 1.135
     - 1.136
   * - Highest output after that dip, V (≤ 1.32)
     - 1.249
     - 1.244
     - 1.239
     - 1.241
     - 1.245
   * - VT switch, Ω (≤ 100)
     - 52.9
     - 59.6
     - 45.0
     - 53.0
     - 45.0
   * - VT code error, steps (≤ 0.5)
     - 0.24
     - 0.37
     - 0.45
     - 0.38
     - 0.28
   * - RZ switch, Ω (≤ 100)
     - 21.6
     - 24.2
     - 18.2
     - 21.5
     - 18.2
   * - RZ code error, steps (≤ 0.5)
     - 0.24
     - 0.27
     - 0.24
     - 0.29
     - 0.20

Every row holds at every crossing but ``release_dip``, which is pending on the CI corners as well, and the stretch rows. The releases at ss, 105 °C, 1.6 V (H2) peak at 1.295 V (1 Ω) and 1.286 V (25 Ω over 1 µs), and the 25 Ω overload released over 100 ns at 1.389 V at ff, 105 °C, 1.6 V. The lowest output after a line fall, 1.088 V at ss, 105 °C, 1.6 V, 10 mA, holds its row by 8 mV. The 5-corner run took 124 CPU-minutes.

Trim and loop model
-------------------

The tester trims every die at 27 °C, 1.8 V and 1 mA, and the ``loop`` bench sets the RZ code that the tester would set from the replica. The phase margin of a die trimmed to an end code was run outside CI with ``make rz-ends`` (extracted core, 0.2 mA, where the output pole is lowest):

.. list-table::
   :header-rows: 1

   * - Corner
     - RZ 0
     - trimmed code
     - RZ 7
   * - fast_hot
     - 67.0°
     - 71.1° (code 5)
     - 72.1°
   * - slow_cold
     - 82.9°
     - 85.6° (code 2)
     - 89.8°

The Rz short of R6 was run outside CI on a copy of the schematic with both Cc devices from the gate straight to VOUT (``signoff sim signoff/rolvo.toml loop --schematic``, trimmed RZ code, 0.2 and 10 mA). It keeps at least 50.9°, so it is no fault, but it shows what the nulling resistor buys:

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.2 mA, Rz shorted
     - 0.2 mA, with Rz
     - 10 mA, Rz shorted
     - 10 mA, with Rz
   * - tt
     - 57.4°
     - 79.4°
     - 84.1°
     - 111.1°
   * - slow_cold
     - 62.9°
     - 86.2°
     - 84.5°
     - 109.7°
   * - fast_hot
     - 50.9°
     - 71.7°
     - 83.5°
     - 113.2°

The model fits its parameters at each corner from block simulations of the extracted core, the pass device and the divider at the 1 mA operating point. Combining the measured block admittances without any fit gave the transistors' loop within 0.01° while the model was built, so what the model loses comes from its lumped fits. Its dropout record reads the re-arm's DC threshold (about 158 mV at every corner), while the transistor figure comes from a falling ramp that the comparator lags by about 4 µs, so the two differ. Its gate floor is fitted at the dropout input, not at full overdrive, and the re-arm's hysteresis and release delay are not modelled.

Netlist checks
--------------

The kit's hv subcircuits compute junction areas when ``as`` is left at 0, which every device here does. The operating-point listing of the ``loop`` deck at tt, 1 mA shows them set: 9.54 µm² source and 6.84 µm² drain on one input-pair instance (36 µm, 4 fingers), 1143 µm² and 1140 µm² on the pass device (6 mm, 600 fingers), 83.5 µm² and 76 µm² on a divider switch.

The extraction of the drawn core (``signoff extract``, capacitance only) gave 3.9 pF of wiring in all before the limit and the clamp were drawn, and gives 5.0 pF now. When this was written the largest share, about 0.43 pF, lay between nbias and vss. nbias drives about 3,250 µm² of gate, and Magic's SG13G2 rules appear to apply their poly area capacitance (87.4 aF/µm²) under the gates as well. That would be about 0.28 pF that the device models already hold. It adds capacitance to a bias node, which slows nothing that a row measures, so it is left as it is and not counted as a fault of the extraction.

Waveforms looked at
-------------------

Each of these was plotted at tt from the run folders of ``signoff run signoff/rolvo.toml``:

- ``load_step``: 38 mV undershoot on the 1 to 10 mA edge, 52 mV overshoot on the way back, settled within 2 µs on every plateau; the gate moves 0.2 V between 1 and 10 mA.
- ``loop``: a single dominant pole from the Miller capacitor, the Rz zero lifting the phase to about −60° near 5 MHz at 10 mA, crossover 1.6 to 1.9 MHz at every load.
- ``startup`` at 1 µs: the bias starts 6 µs after the ramp, the clamp holds the gate at VIN until 32 µs, then VOUT rises in about 2 µs with no overshoot (peak 1.2005 V).
- ``startup`` at 1 ms: the clamp lets go at VIN of 0.9 V, VOUT follows VIN with the pass device fully on until it reaches 1.2 V at 680 µs, then regulates; peak 1.2021 V.
- ``core_start`` at 1 µs and 1 ms: the core settles at 24 µA once the bias starts; with no divider the gate drifts slowly after release, as expected with fb held at the reference.
