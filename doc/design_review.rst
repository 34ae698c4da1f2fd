Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each finding below is a failing case that they worked through, with its severity, the fix now in the design and the test or run that covers it. Figures come from the schematic (no block is drawn yet) and name the run that made them.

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
     - ``dropout`` at slow_cold, −40 and 105 °C, with 30 mismatch samples, in CI: 86.4 mV at −40 °C, 101.8 mV at 105 °C, 105.1 mV worst sample.
   * - R3
     - A clamp released when the tail starts lets a 1 µs ramp couple the gate down through Cc, and VOUT peaks near 1.5 V (tt) and 2.3 V (fast_hot).
     - blocks startup_peak at ramp 1u
     - The clamp lets go only after a delay: 50 nA into 2 pF up to a skewed inverter, latched once released. The delay is 14.9 µs after the bias starts at fast_hot and 46 µs at slow_cold.
     - ``startup`` at 1 µs and 1 ms at every corner in CI (peak 1.2007 V at fast_hot, 1 µs). Outside CI, ``make review-startup``: ramps of 1, 2, 3, 5 and 10 µs at fast_hot all peak at 1.2007 V, with release 14.9 µs after the bias starts in each.
   * - R4
     - At slow_cold gm1 falls to 0.92 of typical while Cc rises 10 %, and PSRR at 100 kHz falls to 20 to 21 dB.
     - about 1 dB on psrr_100k
     - The tail was raised from 16 to 20 µA (10 bias units), which lifted the crossover at slow_cold from 1.23 to 1.56 MHz and PSRR at 100 kHz from 21.3 to 22.8 dB.
     - ``psrr`` and ``loop`` at every corner in CI: 22.8 dB at slow_cold; unity-gain frequency at 1 mA 1.56 MHz (slow_cold), 1.89 MHz (tt), 2.31 MHz (fast_hot).
   * - R5
     - A plain binary search stops a whole step off, and a die beyond the range ends silently at code 0 or 15.
     - erodes the trimmed margin
     - The tester will keep the nearer of the codes either side and flag an end code more than half a step off.
     - Not built yet: the tester and its unit tests (``trim-bench`` in ``signoff/pending``).
   * - R6
     - Shorting Rz leaves a right-half-plane zero near 50 MHz; the loop keeps 50° and the fault escapes.
     - blocks the fault check
     - The circuit fault is one Cc device on a misspelled node. The Rz short stays a recorded run outside CI.
     - Not built yet: ``fault-cc-misspelled`` in ``signoff/pending`` (comes with the model).
   * - R7
     - A core drawn only for its own configuration would leave phase margin, PSRR and trimmed output on the schematic.
     - blocks rows on the extracted core
     - ``rolvo_core`` is a leaf cell of ``signoff/rolvo.toml`` from the start, and the small-signal benches take the core from the sign-off netlist.
     - Not built yet: the layout (``layout-rolvo_core`` in ``signoff/pending``).
   * - R8
     - Signed figures fail a lone max by being negative; dropout against 1.200 V and a resistive load misstate the row.
     - blocks startup_time and dropout
     - t_reg_us is floored at zero, errors and undershoot are magnitudes, PSRR is a positive rejection, dropout is taken 2 % below the same die's output at 3.3 V with a 10 mA sink.
     - ``tests/test_measure.py``: known answers in both signs, a ramp that settles before it ends, garbled and missing inputs.
   * - R9
     - Dropping one substrate tie leaves every N+ area within 20 µm of another, so the kit's deck stays clean.
     - the layout fault could escape
     - The layout fault leaves out every tie of the NMOS guard ring.
     - Not built yet: ``fault-nmos-ring-ties`` in ``signoff/pending``.
   * - R10
     - 200 pF needs 24 MIM devices, 133,000 µm², and gives 180 pF at the best-case corner.
     - minor
     - The datasheet will state the load's area and capacitance at each corner.
     - The benches load VOUT with the 24 devices of ``benches/fixture.inc`` (74.5 µm square, 5550 µm² each). The datasheet is not written yet.

Switch resistance for R1, from ``signoff run signoff/rolvo.toml``, bench ``trim_switches`` (largest switch that is on; none is on at VT 15 and RZ 7):

.. list-table::
   :header-rows: 1

   * - Corner
     - VT 0
     - VT 8
     - VT 15
     - RZ 0
     - RZ 4
     - RZ 7
   * - tt
     - 47.8 Ω
     - 47.7 Ω
     - none on
     - 19.0 Ω
     - 19.0 Ω
     - none on
   * - slow_cold
     - 52.9 Ω
     - 52.8 Ω
     - none on
     - 21.1 Ω
     - 21.1 Ω
     - none on
   * - fast_hot
     - 45.0 Ω
     - 45.0 Ω
     - none on
     - 17.9 Ω
     - 17.9 Ω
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

The same bench also steps VIN back down from 3.3 to 1.6 V in 1 µs. There the gate lags above its new level until the amplifier pulls it down with its tail current, and VOUT dips to 0.23 V at slow_cold and 10 mA (0.48 V at tt, 0.79 V at fast_hot). No row covers it. The pull-up does nothing on a falling edge, and a matching pull-down needs VOUT inside the amplifier, which is a change of its ports; it stays open.

Netlist checks
--------------

The kit's hv subcircuits compute junction areas when ``as`` is left at 0, which every device here does. The operating-point listing of the ``loop`` deck at tt, 1 mA shows them set: 9.54 µm² source and 6.84 µm² drain on one input-pair instance (36 µm, 4 fingers), 1143 µm² and 1140 µm² on the pass device (6 mm, 600 fingers), 83.5 µm² and 76 µm² on a divider switch.

Waveforms looked at
-------------------

Each of these was plotted at tt from the run folders of ``signoff run signoff/rolvo.toml``:

- ``load_step``: 38 mV undershoot on the 1 to 10 mA edge, 52 mV overshoot on the way back, settled within 2 µs on every plateau; the gate moves 0.2 V between 1 and 10 mA.
- ``loop``: a single dominant pole from the Miller capacitor, the Rz zero lifting the phase to about −60° near 5 MHz at 10 mA, crossover 1.6 to 1.9 MHz at every load.
- ``startup`` at 1 µs: the bias starts 6 µs after the ramp, the clamp holds the gate at VIN until 32 µs, then VOUT rises in about 2 µs with no overshoot (peak 1.2005 V).
- ``startup`` at 1 ms: the clamp lets go at VIN of 0.9 V, VOUT follows VIN with the pass device fully on until it reaches 1.2 V at 680 µs, then regulates; peak 1.2021 V.
- ``core_start`` at 1 µs and 1 ms: the core settles at 24 µA once the bias starts; with no divider the gate drifts slowly after release, as expected with fb held at the reference.
