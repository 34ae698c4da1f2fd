# rolvo

rolvo is a trimmed 1.2 V, 10 mA linear regulator hard macro on IHP SG13G2, built from sg13_hv devices only, for the always-on rail of a power-management chip. It runs from 1.6 to 3.3 V, from −40 to 105 °C, into 0.2 to 10 mA and 200 pF of MIM decoupling, and takes a 1.0 V reference from outside.

The loop has two stages. An NMOS-input error amplifier with a PMOS mirror load drives the gate of a 6 mm PMOS pass device, and Cc with a series nulling resistor Rz runs from that gate to the output (Miller compensation). Rz carries a 3-bit trim that holds Rz against the spread of rppd (the MIM spread of Cc is not corrected), and the rhigh divider carries a 4-bit voltage trim of 0.5 % steps. Both trims short resistor segments with PMOS switches whose n-well sits on VOUT, so each switch has 1.2 V of gate drive at any input.

The amplifier also keeps the gate where the pass device needs it when the input moves:

- A clamp holds the gate at VIN from power-up until a delay after the bias starts.
- An under-voltage comparator re-arms the clamp whenever VIN falls below about 1.25 V (a tap of 12/15 of VIN against VREF), where 1.2 V at light load runs out of headroom, so a deep brown-out ends like a start-up. Once tripped the tap drops to 12/17, and it clears above about 1.43 V: 0.17 V of hysteresis, more than 10 mA through 10 Ω with 40 mV of ripple. It has no filter capacitor; its own slew into its wiring keeps the shortest glitches from it (on the schematic, before its output branch was made four times stronger, it set within 0.4 µs of a dip to 1.2 V at slow_cold). A dip that stays above the re-arm is ridden through in dropout.
- On a fast input rise a pull-up, and on a fast fall a pull-down, each fed by a MIM from VIN, move the gate with the input.

Three more blocks protect the output:

- A current limit (`rolvo_limit`). A sense finger of the pass device (1/600) with a cascode that holds its drain at the output level feeds 1/21 of its current against one bias unit; the excess is mirrored 50 times onto the gate. The limit follows the bias current: 23.0 mA in a 1 Ω short at slow_cold and 38.5 mA at fast_hot, and the output keeps within 2 % up to 20.2 mA at slow_cold from a 1.6 V input (drawn core, CI run).
- An output clamp (`rolvo_clamp`). An over-voltage booster on fb mirrors the pair's current above a small offset (about 1 % of the output) onto the gate, which bounds the return from dropout and from fast input edges without a comparator's chatter. A dropout floor, an NMOS follower from VIN with its gate on the output, keeps the gate from winding down further than one NMOS Vgs under the output in dropout, so the return from a brown-out starts near the gate's regulating level. In regulation both carry leakage only, and neither sits in the loop.
- An output sink. A 1.2 mm NMOS beside the pass device (`rolvo_pass`) takes what the pass device gives beyond the load while the gate closes, so a short or an overload that clears, or a return from dropout, cannot carry the output past 1.32 V. Its drive (`rolvo_sink`, in the core) has two paths into the sink's 1:10 mirror. The level path, a pair on a divider tap that balances at VOUT 1.26 V, sinks in proportion to the over-voltage, but only tens of µA. The rate path takes the output's rising edge through a 2 pF MIM and, above a second tap at VOUT 1.14 V, answers a rise of more than a few mV/µs with a sink current of about 20 times the load capacitor's own. It is class AB: at rest it carries 0.75 µA and the sink 0.1 µA, and in a 1 Ω short released over 5 µs at fast_hot the sink carries 9.5 mA by the time the output reaches 1.24 V. Note that the rate path acts below 1.26 V during a fast rise; in regulation and in any DC state the sink stays off up to 1.27 V. The sink replaces the earlier release kick, which pulled the gate to VIN while the output still recovered from a short and took it down to 0.68 V after the release (failure notes).

```
 VIN ──┬──────────────┬───────────────────────┬──────────────────┐
       │              │                       │                  │
  ┌────┴────┐  nbias ┌┴───────────────┐  gate ┌┴─────────────┐    │
  │  bias   ├───────►│ error amp      ├───┬──►│ pass PMOS    │    │
  │ β-mult. │  VREF─►│ NMOS pair,     │   │   │ 6 mm, sense  │    │
  │ + start │    fb─►│ PMOS mirror,   │   │   │ finger 1/600 │    │
  └────┬────┘        │ clamp + re-arm,│   │   ├──────────────┤    │
       │             │ line-step pull-│   │   │ sink NMOS    │    │
       │             │ up, pull-down  │   │   │ 1.2 mm, 1:10 │    │
       │             └────────────────┘   │   └─┬──┬───────┬─┘    │
       │                                  │isense│  │sg     ├── VOUT ┼──► 200 pF, 0.2-10 mA
       │                                  │  ┌───┴──┴─┐    │        │
       ├─────────────────────────────────►├──┤ limit  │    │        │
       │                                  │  └────────┘    │        │
       ├─────────────────────────────────►├──┤ clamp: ├◄───┤ fb     │
       │                                  │  │ booster│    │        │
       │                                  │  │ floor  │    │        │
       │                                  │  └────────┘    │        │
       │                                  │  ┌────────┐    │        │
       │                                  └─►│ Cc ─ Rz├────┤        │   RZ2:0, RREP
       │                                     └────────┘    │        │
       │                                     ┌────────┐ sg │        │
       └────────────────────────────────────►│ sink   ├────┘        │
                                   fbrate,  ►│ drive: │◄─── VOUT    │
                                   fbsink    │ level, │             │
                                             │ rate   │             │
                                             └────────┘             │
     fb, fbrate, fbsink ┌─────────────────────────────────────┐     │
                    ◄───┤ divider: VOUT, trim segments, 15.2k,├─────┘   VT3:0
                        │ fb, 100k to VSS (rhigh)             │
                        └─────────────────────────────────────┘
  rolvo_core = bias + error amplifier + comp + limit + clamp + sink drive,
  drawn (layout/rolvo_core.py); pass stage (with its sense finger and the
  sink) and divider stay schematic
```

## Results

The core is drawn (`layout/rolvo_core.py`, 255.6 × 392.5 µm, 100,310 µm², 193 devices). It passes the kit's DRC and LVS, and `signoff run signoff/rolvo_core.toml` ends SIGNOFF PASS on Magic's extraction. Every bench of `signoff/rolvo.toml` that holds the core simulates that extraction (5.19 pF of wiring) with its parallel fingers merged (`make extracted`, `rolvo/fingers.py`: 469 fingers become 130 devices, 66 dummies tied to VSS are left out, and every capacitor stays), with the pass stage (pass device, sense finger and sink) and the divider as schematics. Without mismatch, the merge moved no voltage figure of the full run by more than 0.93 mV and no other figure by more than 1.7 % (the µV and nA ripples by up to 2.5 %), at a third of the CPU (design failures, "CI over its CPU budget with the sink"). `trim_switches` holds the comp network as a schematic of its own, which at DC differs from the capacitance-only extraction in nothing.

The extracted column below is `signoff run signoff/rolvo.toml` of these sources on this machine, which CI repeats. The schematic column is `signoff sim signoff/rolvo.toml … --schematic` of every bench on the same circuits (`build/sch_run`). The generated datasheet (`doc/datasheet.md`) gives every row with its corner, conditions and source.

Corners: tt (1.8 V, 27 °C), slow_cold (ss, 1.6 V, −40 °C, wcs passives) and fast_hot (ff, 3.3 V, 105 °C, bcs passives). The benches run at mid codes (VT 8, RZ 3), except `loop` and `model`, which set the RZ code that the tester would set from the die's replica, and `trim`, which trims the die. The worst corner is given, and mismatch rows take 30 fixed-seed samples. "missed" marks a row under its limit; every such row but `release_dip` is a stretch row.

| Row | Limit | Schematic | Extracted | Where (extracted) |
|---|---|---|---|---|
| Output error through the load step, tt | ≤ 12 mV | 2.47 mV | 2.48 mV | tt |
| Output error through the load step | ≤ 24 mV | 2.63 mV | 2.64 mV | fast_hot |
| Lowest output after trim, over 1.6 to 3.3 V and −40 to 105 °C, 30 samples a corner | ≥ 1.188 V | 1.1952 V | 1.1952 V | tt sample 9 |
| Highest output after trim, the same | ≤ 1.212 V | 1.2049 V | 1.2054 V | tt sample 30 |
| Untrimmed output at 27 °C, 1.8 V, mean ± 3σ of 30 samples (stretch, no limit) |  | 1.1886 to 1.2081 V | 1.1867 to 1.2099 V | tt, 3sigma of 30 samples |
| Dropout at 10 mA (the pass device with the dropout floor, read on a 7 mV/µs ramp) | ≤ 300 mV | 159.9 mV | 160.0 mV | slow_cold temp=-40 |
| Dropout at 10 mA, 30 mismatch samples | ≤ 300 mV | not measured | 162.7 mV | slow_cold temp=-40 sample 24 |
| Phase margin, 0.2 to 10 mA, trimmed Rz | ≥ 45° | 68.9° | 65.9° | fast_hot iload=0.2m |
| PSRR at DC, 1 mA | ≥ 45 dB | 58.5 dB | 58.5 dB | slow_cold |
| PSRR at 100 kHz, 1 mA | ≥ 20 dB | 23.2 dB | 23.0 dB | slow_cold |
| Ground current, no load | ≤ 60 µA | 38.35 µA | 38.35 µA | tt |
| Start-up time after the input ramp (1 µs, 1 ms) | ≤ 100 µs | 55.9 µs | 56.4 µs | slow_cold ramp=1u |
| Highest output during start-up | ≤ 1.32 V | 1.2112 V | 1.2113 V | fast_hot ramp=1u |
| Core current after the ramp | ≥ 10 µA | 19.3 µA | 19.3 µA | slow_cold ramp=1u |
| Model phase margin against the transistors', 1 mA (model) | ≤ 5° | 1.47° | 2.54° | fast_hot |
| Undershoot, 1 to 10 mA in 1 µs (stretch) | ≤ 200 mV | 38.7 mV | 39.7 mV | slow_cold |
| Trimmed yield, 1,000 model dies a corner (stretch, model) | ≥ 99 % | 100 % | 100 % | tt |
| Highest output, VIN steps 1.6 ↔ 3.3 V in 1 µs, resistive load (own row) | ≤ 1.32 V | 1.2681 V | 1.2855 V | tt iload=0.2m |
| Lowest output, VIN falls 3.3 → 1.6 V in 1 µs, resistive load (own row) | ≥ 1.08 V | 1.1389 V | 1.0970 V | slow_cold iload=10m |
| Lowest output, VIN rises 1.6 → 3.3 V in 1 µs, resistive load (own row) | ≥ 1.08 V | 1.1344 V | 1.1311 V | fast_hot iload=0.2m |
| Highest output after a brown-out to 0.4, 1.0, 1.3 V (own row) | ≤ 1.32 V | 1.2850 V | 1.2918 V | slow_cold dip=1.3 hold=100u iload=1m |
| Back in regulation after a brown-out (own row) | ≤ 100 µs | 53.2 µs | 48.1 µs | slow_cold dip=1.0 hold=100u iload=10m |
| Lowest output, VIN rises 1.6 → 3.3 V in 1 µs, slow corner at 105 °C, resistive load (own row) | ≥ 1.08 V | 1.1137 V | 1.1122 V | slow_cold iload=0.2m temp=105 |
| Input current, output shorted through 1 Ω (own row) | ≤ 50 mA | 38.5 mA | 38.5 mA | fast_hot iload=10m |
| Input current in the short, fast_hot, 30 samples (own row) | ≤ 50 mA | 44.7 mA | 42.7 mA | fast_hot iload=10m sample 30 |
| First peak of the input current in the short (stretch) | ≤ 50 mA | 122 mA, missed | 137 mA, missed | slow_cold iload=10m |
| Ripple of the input current in the short (own row) | ≤ 1 mA | 0.00015 mA | 0.00009 mA | fast_hot iload=10m |
| Highest output after the 1 Ω short is released over 1, 5 and 20 µs (own row) | ≤ 1.32 V | 1.2841 V | 1.2798 V | fast_hot iload=0.2m trel=20u |
| Highest output after a 25 Ω overload is released over 1 µs (own row) | ≤ 1.32 V | 1.2703 V | 1.2751 V | fast_hot iload=0.2m rshort=25 trel=1u |
| Lowest output after the 1 Ω short is released over 1, 5 and 20 µs (own row) | ≥ 1.08 V | 0.5401 V, missed | 0.5074 V, missed | slow_cold iload=10m trel=1u |
| Lowest output after the 25 Ω overload is released over 1 µs (own row) | ≥ 1.08 V | 1.1399 V | 1.1101 V | slow_cold iload=10m rshort=25 trel=1u |
| Highest output after the short is released over 5 µs, fast_hot, 0.2 mA, 30 samples (own row) | ≤ 1.32 V | 1.3125 V | 1.3108 V | fast_hot iload=0.2m trel=5u sample 30 |
| Highest output after the 25 Ω overload is released over 100 ns (stretch) | ≤ 1.32 V | 1.3385 V, missed | 1.3309 V, missed | fast_hot iload=0.2m rshort=25 trel=100n |
| Output current at a 2 % fall, VIN 1.6 V (own row) | ≥ 15 mA | 19.7 mA | 20.2 mA | slow_cold |
| The same, slow corner at 105 °C (own row) | ≥ 15 mA | 29.2 mA | 29.7 mA | slow_cold temp=105 |
| The same, slow_cold, 30 samples (own row) | ≥ 15 mA | 17.9 mA | 18.9 mA | slow_cold sample 2 |
| Lowest output through a 2 µs dip of VIN to 1.3 V (own row) | ≥ 1.08 V | 1.1346 V | 1.1245 V | slow_cold iload=10m |
| Highest output after that dip (own row) | ≤ 1.32 V | 1.2352 V | 1.2489 V | slow_cold iload=1m |
| Restarts on a slow input ramp with ripple (own row) | 0 | 0 | 0 | tt |
| Highest output after 20 µs dips to 1.32, 1.34, 1.37 V, 10 mA (own row) | ≤ 1.32 V | 1.2707 V | 1.2791 V | fast_hot dip=1.32 hold=20u iload=10m tail=20u |
| Highest output after 2 µs dips to 1.2, 1.27, 1.3 V, 0.2 and 1 mA (own row) | ≤ 1.32 V | 1.2813 V | 1.3050 V | slow_cold dip=1.27 hold=2u iload=0.2m |
| The 2 µs dip to 1.27 V at 0.2 mA, slow_cold, 30 samples (own row) | ≤ 1.32 V | not measured | 1.3169 V | slow_cold dip=1.27 hold=2u iload=0.2m sample 10 |
| Highest output after a brown-out, slow corner at 105 °C, 10 mA (own row) | ≤ 1.32 V | 1.2734 V | 1.2825 V | slow_cold dip=1.34 hold=20u iload=10m temp=105 |
| Highest output after a 1.34 V dip, slow corner at 105 °C, 30 samples (own row) | ≤ 1.32 V | 1.2807 V | 1.2901 V | slow_cold dip=1.34 hold=20u iload=10m tail=20u temp=105 sample 10 |
| Highest output, load 10 → 0.2 mA, 1 µs and 100 ns edges (stretch) | ≤ 1.32 V | 1.3231 V, missed | 1.3261 V, missed | slow_cold edge=100n |
| Lowest output, load 0.2 → 10 mA, 1 µs and 100 ns edges (stretch) | ≥ 1.0 V | 0.8076 V, missed | 0.7963 V, missed | fast_hot edge=100n |
| Output ripple, no load (own row) | ≤ 1 mV | 2.4e-05 mV | 6.7e-05 mV | slow_cold |
| Ground current, no load, every corner (stretch) | ≤ 60 µA | 57.1 µA | 57.1 µA | fast_hot |
| Trim switch resistance, VT 0, 8, 15 (own row) | ≤ 100 Ω | 52.9 Ω | 52.9 Ω | slow_cold vt=0 |
| Divider ratio against its code, VT 0, 1, 2, 4, 8, 15 (own row) | ≤ 0.5 step | 0.45 step | 0.45 step | fast_hot vt=0 |
| Trim switch resistance, RZ 0, 3, 7 (own row) | ≤ 100 Ω | 21.6 Ω | 21.6 Ω | slow_cold rz=3 |
| Rz against the replica, RZ 0, 1, 2, 4, 7 (own row) | ≤ 0.5 step | 0.24 step | 0.24 step | fast_hot rz=0 |
| PSRR at DC, 30 samples (own row) | ≥ 45 dB | 50.6 dB | 52.7 dB | slow_cold sample 17 |
| PSRR at 100 kHz, 30 samples (own row) | ≥ 20 dB | 22.7 dB | 22.7 dB | slow_cold sample 9 |
| Start-up time, 1 µs ramp, 30 samples (own row) | ≤ 100 µs | 68.6 µs | 64.8 µs | slow_cold ramp=1u sample 6 |
| Highest output during start-up, 30 samples (own row) | ≤ 1.32 V | 1.2126 V | 1.2142 V | slow_cold ramp=1u sample 6 |
| Core current after a 1 ms ramp, 30 samples (own row) | ≥ 10 µA | 18.9 µA | 18.8 µA | slow_cold ramp=1m sample 11 |

The line-step rows hold for the resistive load of their bench, 1.2 V/iload (120 Ω at 10 mA). With a constant 10 mA load the output falls below 1.08 V after the 3.3 → 1.6 V fall at slow_cold and at the slow corner at 105 °C, so `line_dip` is not met for such a load.

On the schematic two mismatch sets do not finish, and their rows are not measured there: 6 of the 60 dropout runs and 6 of the 30 runs of the 2 µs dip to 1.27 V stop with "timestep too small" (at the re-arm, design failures). The drawn core finishes all of them. The model rows compare the model with the same run's transistors, and the yield comes from the model alone.

The unity-gain frequency at 1 mA is 1.51 MHz at slow_cold, 2.21 MHz at tt and 2.98 MHz at fast_hot (extracted, the `model` bench of the run above). The dropout rows measure the pass device, not the re-arm, which falls at about 1.25 V, below every dropout point. In dropout the amplifier pulls the gate down until the dropout floor holds it one NMOS Vgs under the output, so at 10 mA the figure is set by the pass device with its gate at that floor: about 160 mV at the slow corner. The bench starts the die regulating at 1.8 V and ramps VIN down at 7 mV/µs from there, and stops once the output is under 1.1 V (`make dropout-full` runs the ramp on to 1.15 V); the 2 % fall is counted from the output at 1.8 V. Main curves of the extracted run are in `doc/plots/` (made by `make plots`), with a picture of the drawn core.

The output sink against the load step's edge time (`load_edge`, extracted; the figures without the sink are the last CI run before it, with the release kick and the same benches):

| Corner | Edge | Highest after 10 to 0.2 mA, without the sink | with the sink | Lowest after 0.2 to 10 mA, with the sink |
|---|---|---|---|---|
| tt | 1 µs | 1.252 V | 1.242 V | 1.113 V |
| tt | 100 ns | 1.378 V | 1.318 V | 0.824 V |
| slow_cold | 1 µs | 1.247 V | 1.239 V | 1.120 V |
| slow_cold | 100 ns | 1.412 V | 1.326 V | 0.844 V |
| fast_hot | 1 µs | 1.259 V | 1.247 V | 1.105 V |
| fast_hot | 100 ns | 1.384 V | 1.322 V | 0.796 V |

The sink takes the peak after a 100 ns release from 1.38 to 1.41 V down to 1.32 to 1.33 V, under 1.32 V at tt only: the stretch rows `load_edge_peak` (1.326 V at slow_cold) and `overload_peak_fast` (the 25 Ω overload released over 100 ns, 1.331 V at fast_hot) still miss, by 6 and 11 mV, and the sink does nothing for the dip (`load_edge_dip`, 0.796 V), where only the load capacitor carries the first 100 ns. The first 0.2 µs of the short (`limit_peak`, 137 mA while the limit takes over) misses as before.

`signoff/pending`, which CI prints, holds one row, `rolvo:spec:release_dip`, unmet after three recorded attempts (`doc/attempts/release_dip-1.md` to `-3.md`): after a 1 Ω short released over 1 µs at 10 mA the output falls to 0.507 V at slow_cold (0.99 V at fast_hot, 0.2 mA), against at least 1.08 V. The output still climbs out of the short when the release ends, its rise couples through Cc onto the gate and cuts the pass current below the load, and the amplifier's 20 µA tail restores the gate at about 0.5 V/µs. The 25 Ω overload's release holds (`release_dip_overload`, 1.110 V). Every other row of `signoff/rolvo.toml` is met on the drawn core, and every row, cell and fault of the specification is built. The signoff verdict of that configuration is therefore SIGNOFF OPEN, not PASS.

The planted faults are patches that the faults check of each configuration applies to a copy, and each must fail its item:

| Fault | Patch | Must fail | Seen before it was entered |
|---|---|---|---|
| Start-up device of the bias tied off | `tests/faults/bias_start_cut.patch` | `bias_start` of `signoff/rolvo_core.toml` | the bias stays at zero current |
| Bias group's guard ring drawn without ties | `tests/faults/nmos_ring_ties.patch` | the kit's DRC (LU.b), and `make rules` | 47.6 µm from a tie, against 20 µm |
| One Cc device on a misspelled node | `tests/faults/cc_misspelled.patch` | `phase_margin` of `signoff/rolvo.toml` | 44.5° at fast_hot, 0.2 mA (71.1° without it) when it was entered; in the last full run 38.73° (65.9° without it). The model's phase margin at tt, 1 mA fell from 104.3° to 80.6° when it was entered |

The design review (`doc/design_review.rst`) records the cases that hold with thin margins or cost margin elsewhere (figures from the extracted run above):
- the 2 µs dip to 1.27 V at slow_cold, 0.2 mA returns at 1.305 V on the typical die and at 1.317 V on the worst of 30 mismatch samples (`brownout_peak_light_mismatch`, 3.1 mV inside its limit);
- the 1 Ω short released over 5 µs at fast_hot, 0.2 mA returns at up to 1.311 V over 30 samples (`release_peak_mismatch`, 9.2 mV inside);
- the booster's rest leakage lowers PSRR at DC at slow_cold from 65.9 to 58.5 dB and the phase margin at fast_hot, 0.2 mA from 71.6 to 69.8° (schematic; 65.9° on the drawn core), both still well inside their rows. The booster stays, because one release row (`release_dip`) is not met yet; the release kick was removed, since it caused the deepest dips (0.68 V) once the sink bounded the peaks;
- the sink's rest current adds 0.95 µA at tt (38.35 µA against 37.40 µA before it), inside the 1 µA that it was given;
- a load step that lands on a fast input edge;
- line-step dips under mismatch;
- after a dip to 0.4 V at tt and slow_cold, the drawn core's clamp lets go 1.4 to 3.8 µs after the return, not after its delay (the output stays at or below 1.213 V).

## Simulation time in CI

The whole `.ci/run` of these sources on a clean clone with an empty HOME took 108.0 CPU-minutes (user 106.0, system 1.9, by `time`), against a budget of 180, and 16.6 minutes on this machine's 8 cores. It was not run on 2 cores, where it would take at least 54 minutes (the CPU time over two), against CI's 120. ngspice took 99.9 of them. The table is the sum of every ngspice process's CPU time, by bench, in that run, read from `/proc` while they ran (runs counts each ngspice process; a trim die takes 9 or 10).

| Configuration | Bench | Runs | CPU-minutes |
|---|---|---|---|
| rolvo | `trim` (90 dies) | 813 | 20.5 |
| rolvo | `brownout` | 128 | 20.5 |
| rolvo | `short` | 96 | 12.7 |
| rolvo | `dropout` | 62 | 10.0 |
| rolvo | `startup` | 36 | 5.2 |
| rolvo | `limit` | 34 | 5.2 |
| rolvo | `core_start` | 36 | 4.8 |
| rolvo | `line_step` | 8 | 4.3 |
| rolvo | `psrr` | 66 | 2.9 |
| rolvo | `rearm` | 3 | 2.0 |
| rolvo_core | `core_start` | 6 | 1.8 |
| rolvo | `load_edge` | 6 | 1.6 |
| rolvo | `loop` | 54 | 1.6 |
| rolvo | `model` | 30 | 1.6 |
| rolvo_core | `core_start` in the planted fault `bias_start_cut` | 6 | 1.5 |
| rolvo | `loop` in the planted fault `cc_misspelled` | 54 | 1.4 |
| rolvo | `load_step` | 3 | 0.8 |
| rolvo | `iq` | 3 | 0.8 |
| rolvo | `glitch` | 6 | 0.5 |
| rolvo | `trim_switches` | 36 | 0.1 |
| | total in ngspice | | 99.9 |

The run before this one, with the sink but one simulated device for each finger of the drawn core, took 273.3 CPU-minutes (266 in ngspice) on a clean clone, and the CI before the sink 209. The saving is the merge of the extraction's parallel fingers (design failures, "CI over its CPU budget with the sink"): the core simulates as 130 devices instead of 469, every capacitor kept, and a transient takes about a third of the CPU. No row, gate or sample was dropped for it. Earlier savings still stand:
- the transient benches that do not measure start-up (`load_step`, `dropout`, `brownout`, `short`, `limit`, `glitch`, `line_step`, `load_edge`) start from a DC operating point of the regulating die (`benches/regulating.inc`) and disturb the loop before their window, and run again from a power-up wherever that start is refused or lands off regulation; `iq` and the start-up benches keep their power-up;
- `trim`: each die's check temperatures are reached by a DC sweep of temperature from 27 °C, not by a start at each;
- `dropout`: the ramp starts at 1.8 V and stops once the output is under 1.1 V (`make dropout-full` runs it to 1.15 V);
- `brownout`: steps of up to 100 ns and a record 110 µs past the return; dips that are only ridden through end 20 µs after the return;
- `core_start`: steps of up to 500 ns on the 1 ms ramp; `line_step` and `glitch`: steps of up to 50 ns.

## Production trim

Each die is trimmed once by `rolvo/tester.py`, at 27 °C, VIN 1.8 V and 1 mA, whatever the corner's own temperature and supply (the corner sets process, passives and the mismatch draw):

1. Before the die is powered, the tester forces 100 µA into RREP from a 100 MΩ source through the probe's contact and reads the pin with a 10 MΩ meter.
2. The RZ code comes from the table below.
3. The die is started regulating at VT 8 (a DC start, described below), and VT is binary-searched on the measured VOUT. The codes on both sides of the crossing are then read, and the one nearer 1.200 V is kept. An end code more than half a step (3 mV) off is flagged.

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

The sign-off bench `trim` runs the tester on every die, then reads VOUT at 1 mA over VIN of 1.6, 1.8, 2.5 and 3.3 V at −40, 27 and 105 °C with the chosen codes. Each operating point of ngspice starts from node voltages of the regulating die, because the bias has a zero-current state and the clamp a latch. The die is started once at 27 °C, from a DC operating point that the holds of `benches/regulating.inc` keep in the regulating state, or by a 120 µs power-up where ngspice refuses that start or it lands off regulation. The run that sweeps VIN at 27 °C then sweeps the temperature in 1 °C steps to −40 and to 105 °C, and the last point of each temperature sweep gives the node voltages for the sweep of VIN at that temperature. If that run needs gmin or source stepping, it is repeated without the temperature sweeps, and the die is powered up at −40 and 105 °C instead. One die takes 9 or 10 simulations (the replica, the start, up to five operating points for the search, and a DC sweep of VIN at each temperature), about 11 s of CPU on the merged extraction of the core (33 s with one device a finger). With a power-up at each temperature it took 11 or 12 simulations. Both ways gave the 90 trimmed dies the same codes and figures, and their readings at the check points agreed within 0.1 µV. A power-up that stops with "timestep too small" is run once more with finer steps. All four supplies are read, because the output is not monotonic in VIN: in the run before that change, 210 of the 270 curves (90 dies at three temperatures) had a point between the ends, up to 15 µV, outside the span of the two ends. The `loop` bench reads the replica in the same way and sets the RZ code from the same table, and so does the `model` bench.

## Loop model

`model/rolvo_loop.va` is a Verilog-A model of the loop, compiled by OpenVAF at run time. It has the error amplifier (gm1 with its tail current and offset, the mirror pole, output conductance to VIN and ground, gate capacitance, smooth swing limits between a gate floor and VIN), the line-step pull-up as a high-pass path from VIN, the under-voltage re-arm, Cc with Rz in series, the pass device as a smooth I(V) with Cgs and Cgd, the divider with its fb capacitance, and the load. The `model` bench (`rolvo/model.py`) fits its parameters at each corner from block simulations of the extracted core, the pass device and the divider at the 1 mA operating point, and at the trimmed RZ code. It then compares the model's phase margin at 1 mA with the transistors' (row model_agreement), and prints the model's dropout and PSRR beside the transistors' figures as records. The limit and the clamp are not modelled as blocks of their own: the fit lumps them into the amplifier it sees at the gate. The fitted tail current (0.70 mA at fast_hot to 1.43 mA at slow_cold, against the amplifier's 20 µA) comes from a sweep of the gate with fb held above VREF, where the booster sources current too; so the model's slewing is not the amplifier's, and only its small-signal loop is compared. The re-arm's DC sweep runs as a deck of its own, since crossing the re-arm's hysteresis makes ngspice step gmin.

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
make check    # tests, gm/ID tables, layout and its merged extraction, own rule check and signoff run on every configuration (what CI runs)
```

Both set up a Python environment in `build/venv` from `requirements.txt` first. The other targets:

| Target | What it does |
|---|---|
| `make layout` | draws `rolvo_core` into `build/layout/rolvo_core.gds` from `circuits/rolvo_core.spice` |
| `make extracted` | Magic's extraction of the drawn core (`signoff extract`), and `build/extracted/rolvo_core.merged.spice` from it with the parallel fingers merged (`rolvo/fingers.py`), which `signoff/rolvo.toml` simulates |
| `make rules` | measures LU.b and the wide-metal spacing rules on that GDS with `rolvo/rules.py` |
| `make layout-plot` | renders `doc/plots/rolvo_core_layout.png` |
| `make gmid` | writes the gm/ID tables to `build/gmid/`, from which the device sizes were taken |
| `make test` | runs the unit tests alone |
| `make crossings` | outside CI: each block's short bench at the crossings of the corner ranges (124 CPU-minutes) |
| `make dropout-full` | outside CI: the dropout ramp at slow_cold down to 1.15 V, through the re-arm |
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
| `rolvo/` | gm/ID sweep, the finger merge of the extraction, measurements, the small-signal bench runner, the tester, the model bench, the yield population, the rule check, plots and the datasheet |
| `model/` | the Verilog-A loop model, and the spreads of the trimmed dies that the yield population draws from (generated) |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `doc/` | the datasheet (generated), design review, design failures, the attempt records of unmet rows, plots |
| `tests/` | unit tests; `tests/cases/` holds their inputs and `tests/faults/` the planted faults |
