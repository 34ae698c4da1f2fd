# rolvo

rolvo is a trimmed 1.2 V, 10 mA linear regulator hard macro on IHP SG13G2, built from sg13_hv devices only, for the always-on rail of a power-management chip. It runs from 1.6 to 3.3 V, from −40 to 105 °C, into 0.2 to 10 mA and 200 pF of MIM decoupling, and takes a 1.0 V reference from outside.

The loop has two stages. An NMOS-input error amplifier with a PMOS mirror load drives the gate of a 6 mm PMOS pass device, and Cc with a series nulling resistor Rz runs from that gate to the output (Miller compensation). Rz carries a 3-bit trim that holds Rz·Cc against the spread of rppd, and the rhigh divider carries a 4-bit voltage trim of 0.5 % steps. Both trims short resistor segments with PMOS switches whose n-well sits on VOUT, so each switch has 1.2 V of gate drive at any input.

```
 VIN ──┬──────────────┬───────────────────────┬──────────────┐
       │              │                       │              │
  ┌────┴────┐  nbias ┌┴───────────────┐  gate ┌┴─────────┐    │
  │  bias   ├───────►│ error amp      ├───┬──►│ pass     │    │
  │ β-mult. │  VREF─►│ NMOS pair,     │   │   │ PMOS 6 mm│    │
  │ + start │    fb─►│ PMOS mirror,   │   │   └────┬─────┘    │
  └─────────┘        │ clamp, line    │   │        ├── VOUT ──┼──► 200 pF, 0.2-10 mA
                     │ step pull-up   │   │  ┌─────┴──────┐   │
                     └────────────────┘   └─►│ Cc ── Rz   │   │   RZ2:0, RREP
                                             └────────────┘   │
                 fb ┌─────────────────────────────────────┐   │
                ◄───┤ divider: VOUT, trim segments, 15.2k,├───┘   VT3:0
                    │ fb, 100k to VSS (rhigh)             │
                    └─────────────────────────────────────┘
  rolvo_core = bias + error amplifier + comp (to be drawn); pass and divider stay schematic
```

## Results

Every figure below comes from the schematic (no block is drawn yet), from `signoff run signoff/rolvo.toml` at the corners tt (1.8 V, 27 °C), slow_cold (ss, 1.6 V, −40 °C, wcs passives) and fast_hot (ff, 3.3 V, 105 °C, bcs passives), mid codes (VT 8, RZ 4). The worst corner is given.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Output error through the load step, tt | ≤ 12 mV | 1.53 mV | tt |
| Output error through the load step | ≤ 24 mV | 1.99 mV | fast_hot |
| Dropout at 10 mA | ≤ 300 mV | 101.8 mV | slow_cold, 105 °C |
| Dropout at 10 mA, 30 mismatch samples | ≤ 300 mV | 105.1 mV | slow_cold, 105 °C, sample 18 |
| Phase margin, 0.2 to 10 mA (Rz at code 4) | ≥ 45° | 69.7° | fast_hot, 0.2 mA |
| PSRR at DC, 1 mA | ≥ 45 dB | 65.6 dB | slow_cold |
| PSRR at 100 kHz, 1 mA | ≥ 20 dB | 22.8 dB | slow_cold |
| Ground current, no load | ≤ 60 µA | 33.7 µA | tt |
| Start-up time after the input ramp (1 µs, 1 ms) | ≤ 100 µs | 54.7 µs | slow_cold, 1 µs |
| Highest output during start-up | ≤ 1.32 V | 1.205 V | fast_hot, 1 ms |
| Core current after the ramp | ≥ 10 µA | 17.1 µA | slow_cold, 1 ms |
| Undershoot, 1 to 10 mA in 1 µs (stretch) | ≤ 200 mV | 38.8 mV | fast_hot |
| Highest output, VIN 1.6 to 3.3 V in 1 µs (own row) | ≤ 1.32 V | 1.287 V | slow_cold, 0.2 mA |
| Trim switch resistance, VT 0, 8, 15 (own row) | ≤ 100 Ω | 52.9 Ω | slow_cold |
| Trim switch resistance, RZ 0, 4, 7 (own row) | ≤ 100 Ω | 21.1 Ω | slow_cold |
| Output after trim, model agreement, trimmed yield | | not built | `signoff/pending` |

The unity-gain frequency at 1 mA is 1.56 MHz at slow_cold, 1.89 MHz at tt and 2.31 MHz at fast_hot. Main curves from the same run are in `doc/plots/` (made by `python3 -m rolvo.plots build/signoff/rolvo/spec doc/plots`).

What is not met or not built yet stands in `signoff/pending`, which CI prints: the tester and trim bench, the Verilog-A loop model, the yield run, the drawn core and the three planned faults. The fall of VIN from 3.3 to 1.6 V in 1 µs still lets VOUT dip to 0.23 V at slow_cold and 10 mA; it is recorded in the design review and not yet fixed.

## Ports

| Port | Direction | Description |
|---|---|---|
| vin | supply | 1.6 to 3.3 V |
| vss | ground | |
| vref | input | 1.0 V reference, gate input only |
| vout | output | 1.200 V, 0.2 to 10 mA, 200 pF of MIM outside the macro |
| vt0 to vt3 | input | voltage trim, static VIN-referred levels; code 8 is nominal, +0.5 % of VOUT a step |
| rz0 to rz2 | input | Rz trim, static VIN-referred levels; code 4 is nominal, about 6 % of Rz a step |
| rrep | analog | replica rppd resistor to vss, 3.7 kΩ nominal, for the tester |

The port order of `rolvo` is `vin vss vref vout vt0 vt1 vt2 vt3 rz0 rz1 rz2 rrep`.

## Getting started

The project needs, on the machine: GNU make, Python 3.11 with venv, ngspice 45 with OSDI support, the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk`), and `signoff`, the project's sign-off tool. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

```
make          # main job: the typical load step and its table
make check    # tests, gm/ID tables and signoff run on every configuration (what CI runs)
```

Both set up a Python environment in `build/venv` from `requirements.txt` first. `make gmid` writes the gm/ID tables to `build/gmid/`, from which the device sizes were taken (`python3 -m rolvo.gmid build/gmid --query nmos tt_27 1 22` reads one point). `make test` runs the unit tests alone. `make review-startup` runs the start-up bench at fast_hot for input ramps of 1 to 10 µs, outside CI.

## Layout of the repository

| Path | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit per block |
| `benches/` | ngspice testbenches, one per figure group, and the shared fixture |
| `rolvo/` | gm/ID sweep, measurements, the small-signal bench runner, plots |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `doc/` | design review, design failures, plots |
| `tests/` | unit tests of the Python code |
