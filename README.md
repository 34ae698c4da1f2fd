# rolvo

rolvo is a trimmed 1.2 V, 10 mA linear regulator hard macro on IHP SG13G2, built from sg13_hv devices only, for the always-on rail of a power-management chip. It runs from 1.6 to 3.3 V, from −40 to 105 °C, into 0.2 to 10 mA and 200 pF of MIM decoupling, and takes a 1.0 V reference from outside.

The loop has two stages. An NMOS-input error amplifier with a PMOS mirror load drives the gate of a 6 mm PMOS pass device, and Cc with a series nulling resistor Rz runs from that gate to the output (Miller compensation). Rz carries a 3-bit trim that holds Rz against the spread of rppd (the MIM spread of Cc is not corrected), and the rhigh divider carries a 4-bit voltage trim of 0.5 % steps. Both trims short resistor segments with PMOS switches whose n-well sits on VOUT, so each switch has 1.2 V of gate drive at any input.

The amplifier also keeps the gate where the pass device needs it when the input moves:

- A clamp holds the gate at VIN from power-up until a delay after the bias starts.
- An under-voltage comparator re-arms the clamp whenever VIN falls below about 1.25 V (a tap of 12/15 of VIN against VREF), where 1.2 V at light load runs out of headroom, so a deep brown-out ends like a start-up. Once tripped the tap drops to 12/17, and it clears above about 1.43 V: 0.17 V of hysteresis, more than 10 mA through 10 Ω with 40 mV of ripple. It has no filter capacitor; its own slew into its wiring, about 0.3 µs for a dip 50 mV under the threshold, keeps shorter glitches from it. A dip that stays above the re-arm is ridden through in dropout.
- On a fast input rise a pull-up, and on a fast fall a pull-down, each fed by a MIM from VIN, move the gate with the input.

Two more blocks protect the output:

- A current limit (`rolvo_limit`). A sense finger of the pass device (1/600) with a cascode that holds its drain at the output level feeds 1/21 of its current against one bias unit; the excess is mirrored 50 times onto the gate. The limit follows the bias current: about 21 mA in a 1 Ω short at slow_cold and 39 mA at fast_hot, and the output keeps within 2 % up to 20 mA at slow_cold from a 1.6 V input.
- An output clamp (`rolvo_clamp`). An over-voltage booster on fb mirrors the pair's current above a small offset (about 1 % of the output) onto the gate, which bounds the return from dropout and from fast input edges without a comparator's chatter. A release kick, a 1 pF MIM from the output onto an NMOS held to ground through 0.54 MΩ, pulls the gate up when the output climbs by more than about half a volt within a few hundred nanoseconds, as it does when a limited short clears. A dropout floor, an NMOS follower from VIN with its gate on the output, keeps the gate from winding down further than one NMOS Vgs under the output in dropout, so the return from a brown-out starts near the gate's regulating level. In regulation all three carry leakage only, and none sits in the loop.

```
 VIN ──┬──────────────┬───────────────────────┬──────────────────┐
       │              │                       │                  │
  ┌────┴────┐  nbias ┌┴───────────────┐  gate ┌┴─────────────┐    │
  │  bias   ├───────►│ error amp      ├───┬──►│ pass PMOS    │    │
  │ β-mult. │  VREF─►│ NMOS pair,     │   │   │ 6 mm, sense  │    │
  │ + start │    fb─►│ PMOS mirror,   │   │   │ finger 1/600 │    │
  └────┬────┘        │ clamp + re-arm,│   │   └──┬───────┬───┘    │
       │             │ line-step pull-│   │ isense│       ├── VOUT ┼──► 200 pF, 0.2-10 mA
       │             │ up, pull-down  │   │  ┌───┴────┐  │        │
       │             └────────────────┘   ├──┤ limit  │  │        │
       ├─────────────────────────────────►│  └────────┘  │        │
       │                                  │  ┌────────┐  │        │
       └─────────────────────────────────►├──┤ clamp: ├◄─┤ fb     │
                                          │  │ booster│  │        │
                                          │  │ kick,  │  │        │
                                          │  │ floor  │  │        │
                                          │  └────────┘  │        │
                                          │  ┌────────┐  │        │
                                          └─►│ Cc ─ Rz├──┤        │   RZ2:0, RREP
                                             └────────┘  │        │
                 fb ┌─────────────────────────────────────┐        │
                ◄───┤ divider: VOUT, trim segments, 15.2k,├────────┘   VT3:0
                    │ fb, 100k to VSS (rhigh)             │
                    └─────────────────────────────────────┘
  rolvo_core = bias + error amplifier + comp + limit + clamp, drawn
  (layout/rolvo_core.py); pass stage (with its sense finger) and divider
  stay schematic
```

## Results

The core is drawn (`layout/rolvo_core.py`, 252.6 × 335.0 µm, 84,615 µm², 181 devices). It passes the kit's DRC and LVS, and `signoff run signoff/rolvo_core.toml` ends SIGNOFF PASS. Every bench of `signoff/rolvo.toml` that holds the core simulates it from its Magic extraction (5.0 pF of wiring), with the pass device and the divider as schematics; `trim_switches` holds the comp network as a schematic of its own, which at DC differs from the capacitance-only extraction in nothing. The extracted column below is the CI run, `signoff run signoff/rolvo.toml`. The schematic column is `signoff sim signoff/rolvo.toml … --schematic` on the same sources. The generated datasheet (`doc/datasheet.md`) gives every row with its corner, conditions and source.

Corners: tt (1.8 V, 27 °C), slow_cold (ss, 1.6 V, −40 °C, wcs passives) and fast_hot (ff, 3.3 V, 105 °C, bcs passives). The benches run at mid codes (VT 8, RZ 3), except `loop` and `model`, which set the RZ code that the tester would set from the die's replica, and `trim`, which trims the die. The worst corner is given, and mismatch rows take 30 fixed-seed samples.

| Row | Limit | Schematic | Extracted | Where (extracted) |
|---|---|---|---|---|
| Output error through the load step, tt | ≤ 12 mV | 1.97 mV | 2.88 mV | tt |
| Output error through the load step | ≤ 24 mV | 2.56 mV | 2.88 mV | tt |
| Lowest output after trim, over 1.6 to 3.3 V and −40 to 105 °C, 30 samples a corner | ≥ 1.188 V | 1.1949 V | 1.1955 V | tt, sample 6 |
| Highest output after trim, the same | ≤ 1.212 V | 1.2049 V | 1.2042 V | fast_hot, sample 28 |
| Untrimmed output at 27 °C, 1.8 V, mean ± 3σ of 30 samples (stretch, no limit) | | 1.1923 to 1.2103 V | 1.1901 to 1.2123 V | tt |
| Dropout at 10 mA (set by the 1.33 V re-arm, read on a 7 mV/µs ramp) | ≤ 300 mV | 153.5 mV | 129.3 mV | slow_cold, 105 °C |
| Dropout at 10 mA, 30 mismatch samples | ≤ 300 mV | 192.0 mV | 153.1 mV | slow_cold, 105 °C |
| Phase margin, 0.2 to 10 mA, trimmed Rz | ≥ 45° | 71.7° | 71.1° | fast_hot, 0.2 mA |
| PSRR at DC, 1 mA | ≥ 45 dB | 65.9 dB | 65.9 dB | slow_cold |
| PSRR at 100 kHz, 1 mA | ≥ 20 dB | 23.1 dB | 23.0 dB | slow_cold |
| Ground current, no load | ≤ 60 µA | 35.2 µA | 35.2 µA | tt |
| Start-up time after the input ramp (1 µs, 1 ms) | ≤ 100 µs | 55.7 µs | 62.8 µs | slow_cold, 1 µs |
| Highest output during start-up | ≤ 1.32 V | 1.202 V | 1.203 V | fast_hot, 1 ms |
| Core current after the ramp | ≥ 10 µA | 17.8 µA | 17.8 µA | slow_cold, 1 µs |
| Model phase margin against the transistors', 1 mA (model) | ≤ 5° | 0.37° | 0.33° | fast_hot |
| Undershoot, 1 to 10 mA in 1 µs (stretch) | ≤ 200 mV | 38.7 mV | 39.2 mV | fast_hot |
| Trimmed yield, 1,000 model dies a corner (stretch, model) | ≥ 99 % | 100 % | 100 % | every corner |
| Highest output, VIN steps 1.6 ↔ 3.3 V in 1 µs (own row, pending) | ≤ 1.32 V | 1.301 V | **1.343 V** | tt, 0.2 mA, rise 1 µs after a fall |
| Lowest output, VIN falls 3.3 → 1.6 V in 1 µs (own row) | ≥ 1.08 V | 1.141 V | 1.108 V | slow_cold, 10 mA |
| Lowest output, VIN rises 1.6 → 3.3 V in 1 µs (own row) | ≥ 1.08 V | 1.097 V | 1.108 V | slow_cold, 0.2 mA |
| Highest output after a brown-out to 0.4, 1.0, 1.3 V (own row) | ≤ 1.32 V | 1.256 V | 1.213 V | slow_cold, 0.4 V, 10 µs, 1 mA |
| Back in regulation after a brown-out (own row) | ≤ 100 µs | 52.8 µs | 49.6 µs | slow_cold, 1.0 V, 100 µs, 10 mA |
| Output ripple, no load (own row) | ≤ 1 mV | < 1 µV | < 1 µV | every corner |
| Ground current, no load, every corner (stretch) | ≤ 60 µA | 52.8 µA | 52.8 µA | fast_hot |
| Trim switch resistance, VT 0, 8, 15 (own row) | ≤ 100 Ω | 52.9 Ω | 52.9 Ω | slow_cold |
| Divider ratio against its code, VT 0, 1, 2, 4, 8, 15 (own row) | ≤ 0.5 step | 0.45 step | 0.45 step | fast_hot, VT 0 |
| Trim switch resistance, RZ 0, 3, 7 (own row) | ≤ 100 Ω | 21.6 Ω | 21.6 Ω | slow_cold |
| Rz against the replica, RZ 0, 1, 2, 4, 7 (own row) | ≤ 0.5 step | 0.24 step | 0.24 step | fast_hot, RZ 0 |
| PSRR at DC, 30 samples (own row) | ≥ 45 dB | 64.8 dB | 64.9 dB | slow_cold |
| PSRR at 100 kHz, 30 samples (own row) | ≥ 20 dB | 22.7 dB | 22.6 dB | slow_cold |
| Start-up time, 1 µs ramp, 30 samples (own row) | ≤ 100 µs | 68.4 µs | 75.5 µs | slow_cold |
| Highest output during start-up, 30 samples (own row) | ≤ 1.32 V | 1.206 V | 1.208 V | slow_cold |
| Core current after a 1 ms ramp, 30 samples (own row) | ≥ 10 µA | 17.0 µA | 16.9 µA | slow_cold |

The schematic figures of the dropout rows come from `signoff sim signoff/rolvo.toml dropout --schematic` with the same circuits and the earlier deck, which ramped VIN from 3.3 V. With the present deck the schematic gives figures within 0.4 mV of those, but its nominal die at −40 °C stops with "timestep too small" at the re-arm (design failures). The model rows compare the model with the same run's transistors, and the yield comes from the model alone. The trimmed rows' worst dies sit at least 7.5 mV inside the ±1 % band; their residual at 27 °C reaches 4.2 mV where neighbouring VT codes lie 8.4 mV apart.

The unity-gain frequency at 1 mA is 1.57 MHz at slow_cold, 1.90 MHz at tt and 2.33 MHz at fast_hot (extracted). The dropout rows measure the under-voltage re-arm: below VIN = 1.33 V the clamp shuts the pass device, while the pass device alone would hold 10 mA down to about 0.1 V of dropout. The comparator lags the bench's 7 mV/µs ramp by about 4 µs, so these figures read about 28 mV below DC. The bench powers the die up at 1.8 V and starts the ramp there, 0.45 V above the dropout point, and the 2 % fall is counted from the output at 1.8 V. Ramped from 3.3 V as before, the 62 figures read from 0.5 mV lower to 0.004 mV higher. On a ramp of 1 mV/µs (`signoff sim`, outside CI) the nominal die read 144.7 mV at −40 °C and 150.7 mV at 105 °C, extracted. Main curves of the extracted run are in `doc/plots/` (made by `make plots`), with a picture of the drawn core.

What is not met stands in `signoff/pending`, which CI prints. It holds one row, the highest output on the rise that comes 1 µs after a 1 µs input fall: 1.343 V on the drawn core (1.301 V on the schematic). It has three recorded attempts in `doc/attempts/`. Every row, cell and fault of the specification is built.

The planted faults are patches that the faults check of each configuration applies to a copy, and each must fail its item:

| Fault | Patch | Must fail | Seen before it was entered |
|---|---|---|---|
| Start-up device of the bias tied off | `tests/faults/bias_start_cut.patch` | `bias_start` of `signoff/rolvo_core.toml` | the bias stays at zero current |
| Bias group's guard ring drawn without ties | `tests/faults/nmos_ring_ties.patch` | the kit's DRC (LU.b), and `make rules` | 47.6 µm from a tie, against 20 µm |
| One Cc device on a misspelled node | `tests/faults/cc_misspelled.patch` | `phase_margin` of `signoff/rolvo.toml` | 44.5° at fast_hot, 0.2 mA (71.1° without it); the model's phase margin at tt, 1 mA falls from 104.3° to 80.6° |

The design review (`doc/design_review.rst`) records the cases that hold with thin margins:
- a load step that lands on a fast input edge;
- line-step dips under mismatch;
- after a dip to 0.4 V at tt and slow_cold, the drawn core's clamp lets go 1.4 to 3.8 µs after the return, not after its delay (the output stays at or below 1.213 V).

## Production trim

Each die is trimmed once by `rolvo/tester.py`, at 27 °C, VIN 1.8 V and 1 mA, whatever the corner's own temperature and supply (the corner sets process, passives and the mismatch draw):

1. Before the die is powered, the tester forces 100 µA into RREP from a 100 MΩ source through the probe's contact and reads the pin with a 10 MΩ meter.
2. The RZ code comes from the table below.
3. The die is powered up at VT 8, and VT is binary-searched on the measured VOUT. The codes on both sides of the crossing are then read, and the one nearer 1.200 V is kept. An end code more than half a step (3 mV) off is flagged.

Rz is (13 + code) dR and the replica 16 dR of the same rppd, so a replica read as R gives Rz = (13 + code) R/16. Rz equals the replica's nominal R0 (3702.1 Ω, four units at typical rppd and 27 °C) at code 16 R0/R − 13, and the nearest code changes where that value is a half, at R = 16 R0/(13.5 + code).

| Replica reading | RZ code | Rz/R0 across the band |
|---|---|---|
| above 4387.7 Ω | 0 | from 0.963 |
| 4085.1 to 4387.7 Ω | 1 | 0.966 to 1.037 |
| 3821.5 to 4085.1 Ω | 2 | 0.968 to 1.034 |
| 3589.9 to 3821.5 Ω | 3 | 0.970 to 1.032 |
| 3384.8 to 3589.9 Ω | 4 | 0.971 to 1.030 |
| 3201.8 to 3384.8 Ω | 5 | 0.973 to 1.029 |
| 3037.6 to 3201.8 Ω | 6 | 0.974 to 1.027 |
| below 3037.6 Ω | 7 | up to 1.026 |

Code 7 holds Rz for rppd 20 % low and code 0 for 23 % high. The trim holds Rz, not Rz·Cc, since the MIM spread of Cc is not measured.

The sign-off bench `trim` runs the tester on every die, then reads VOUT at 1 mA over VIN of 1.6, 1.8, 2.5 and 3.3 V at −40, 27 and 105 °C with the chosen codes. Each operating point of ngspice starts from node voltages of the regulating die, because the bias has a zero-current state and the clamp a latch. The die is powered up once, by a 120 µs transient at 27 °C. The run that sweeps VIN at 27 °C then sweeps the temperature in 1 °C steps to −40 and to 105 °C, and the last point of each temperature sweep gives the node voltages for the sweep of VIN at that temperature. If that run needs gmin or source stepping, it is repeated without the temperature sweeps, and the die is powered up at −40 and 105 °C instead. One die takes 9 or 10 simulations (the replica, the power-up, up to five operating points for the search, and a DC sweep of VIN at each temperature), about 17 s of CPU on the extracted core. With a power-up at each temperature it took 11 or 12 simulations and about 30 s. Both ways gave the 90 trimmed dies the same codes and figures, and their readings at the check points agreed within 0.1 µV. A power-up that stops with "timestep too small" is run once more with finer steps. All four supplies are read, because the output is not monotonic in VIN: in the run before that change, 210 of the 270 curves (90 dies at three temperatures) had a point between the ends, up to 15 µV, outside the span of the two ends. The `loop` bench reads the replica in the same way and sets the RZ code from the same table, and so does the `model` bench.

## Loop model

`model/rolvo_loop.va` is a Verilog-A model of the loop, compiled by OpenVAF at run time. It has the error amplifier (gm1 with its tail current and offset, the mirror pole, output conductance to VIN and ground, gate capacitance, smooth swing limits between a gate floor and VIN), the line-step pull-up as a high-pass path from VIN, the under-voltage re-arm, Cc with Rz in series, the pass device as a smooth I(V) with Cgs and Cgd, the divider with its fb capacitance, and the load. The `model` bench (`rolvo/model.py`) fits its parameters at each corner from block simulations of the extracted core, the pass device and the divider at the 1 mA operating point, and at the trimmed RZ code. It then compares the model's phase margin at 1 mA with the transistors' (row model_agreement), and prints the model's dropout and PSRR beside the transistors' figures as records.

The `yield` bench (`rolvo/population.py`) draws 1,000 model dies per corner with a fixed seed and puts each through the tester's own code. A model die's output is (VREF + Vos)(1 + (0.152 + 0.006 code)(1 + e)) + d(T, VIN), with the amplifier's offset Vos, the divider's ratio error e, the replica and the drift d over supply and temperature drawn together from the mean and covariance of the 30 trimmed dies at that corner (`model/spreads.toml`, written by `python3 -m rolvo.population fit`). Its figure comes from this model, not from transistors. The model takes each VT step as exactly 0.5 %, while on transistors the steps vary with mismatch (5.6 and 8.4 mV from VT 6 to 7 and from 7 to 8 in tt, sample 6), so the model's residual after trim is at most 3 mV where the transistors' reaches 4.2 mV.

## Ports

| Port | Direction | Description |
|---|---|---|
| vin | supply | 1.6 to 3.3 V |
| vss | ground | |
| vref | input | 1.0 V reference, gate input only |
| vout | output | 1.200 V, 0.2 to 10 mA, 200 pF of MIM outside the macro |
| vt0 to vt3 | input | voltage trim, static VIN-referred levels; code 8 is nominal, +0.5 % of VOUT a step |
| rz0 to rz2 | input | Rz trim, static VIN-referred levels; Rz = (13 + code) quarter rppd units, code 3 is nominal, about 6 % of Rz a step |
| rrep | analog | replica rppd resistor to vss, 3.7 kΩ nominal, for the tester |

The port order of `rolvo` is `vin vss vref vout vt0 vt1 vt2 vt3 rz0 rz1 rz2 rrep`.

## Getting started

The project needs, on the machine: GNU make, Python 3.11 with venv, ngspice 45 with OSDI support, OpenVAF (for the loop model), KLayout (for the kit's PCells), the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk`), and `signoff`, the project's sign-off tool. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

```
make          # main job: draws the core, then the typical load step and its table
make check    # tests, gm/ID tables, layout, own rule check and signoff run on every configuration (what CI runs)
```

Both set up a Python environment in `build/venv` from `requirements.txt` first. The other targets:

| Target | What it does |
|---|---|
| `make layout` | draws `rolvo_core` into `build/layout/rolvo_core.gds` from `circuits/rolvo_core.spice` |
| `make rules` | measures LU.b and the wide-metal spacing rules on that GDS with `rolvo/rules.py` |
| `make layout-plot` | renders `doc/plots/rolvo_core_layout.png` |
| `make gmid` | writes the gm/ID tables to `build/gmid/`, from which the device sizes were taken |
| `make test` | runs the unit tests alone |
| `make crossings` | outside CI: each block's short bench at the crossings of the corner ranges |
| `make review-startup` | outside CI: start-up at fast_hot for input ramps of 1 to 10 µs |
| `make rz-ends` | outside CI: the loop at RZ codes 0 and 7 at fast_hot and slow_cold, 0.2 mA |
| `make spreads-check` | refits the yield population's spreads from the last full run's trimmed dies and compares them with `model/spreads.toml` (CI runs it) |
| `make plots` | main curves in `doc/plots/` from the last full run of `signoff/rolvo.toml` |
| `make datasheet` | `doc/datasheet.md` from the same run, the core's run and `signoff/pending` |

## Layout of the repository

| Path | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit per block |
| `benches/` | ngspice testbenches, one per figure group, and the shared fixture |
| `layout/` | the gdstk script that draws the core, and its PCell and plot helpers |
| `rolvo/` | gm/ID sweep, measurements, the small-signal bench runner, the tester, the model bench, the yield population, the rule check, plots and the datasheet |
| `model/` | the Verilog-A loop model, and the spreads of the trimmed dies that the yield population draws from (generated) |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `doc/` | the datasheet (generated), design review, design failures, the attempt records of unmet rows, plots |
| `tests/` | unit tests; `tests/cases/` holds their inputs and `tests/faults/` the planted faults |
