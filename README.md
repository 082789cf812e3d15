# becsynth: 1.95 GHz class-E power amplifier on IHP SG13G2

becsynth is a fully integrated, single-ended class-E power amplifier for the transmitter of a low-power radio transceiver, designed at transistor level on IHP SG13G2. It delivers at least 9 dBm into 50 ohm from a 0.8 V drain supply and carries an on-die power detector that a production tester reads in test mode.

The switch and its load network are sized with the loss-aware class-E algorithm of *Parasitics Accommodation in the Class-E Power Amplifier Design* (Section 3.1), which counts the switch on-resistance, the shunt capacitor's loss and the 0.2 nH ground return that the switch and the shunt capacitor share. `becsynth/classe.py` extends it to a finite DC feed, because an RF choke of Q 15 would drop too much of the supply. The switch's own output capacitance is part of the shunt capacitance, and a MIM capacitor supplies the rest.

```
             vdd (1.2 V)                                               vdrain (0.8-0.9 V)
                |                                                            |   60 pF to pgnd
                |                                                         L_feed 2.14 nH (Q 15)
 rf_in -> [pa_input] -> [pa_driver] -> [pa_drvlast] -> [pa_gate] --gate--> [pa_switch] --drain-- C_s --- L_s 6.4 nH (Q 15) --+-- rf_out -> 50 ohm
             ^ en          (vss)          (pgnd)       C_c, clamp |       2.4 mm hv NMOS + MIM     pa_outcaps                 |
             |                                         pull-down  |             |                                     C_m 0.92 pF
          pa_en                                                   +------- pgnd +---- L_gnd 0.2 nH to board ground
 rf_out --[det_peak: divider, bias, hold]--[det_pair: rectifier + replica]--[det_buf: follower pair]--> det_p, det_n   (det_en)
```

## Results

Every figure below comes from a transistor-level simulation of the schematic (no block is drawn yet) in the run named beside it. The limits are the specification's. A row that is not met stands in `signoff/pending`.

| Row | Limit | tt | slow_cold | slow_hot | fast_cold | Run |
|---|---|---|---|---|---|---|
| RESULTS | | | | | | |

## Commands

You need the tools of the kit on PATH (ngspice 45 with the IHP SG13G2 models under `$PDK_ROOT`), Python 3 and `signoff`, the project's sign-off command. Only a `signoff run` that ends with SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make typical` | installs the Python packages, runs the sizing script, then simulates the whole circuit at the typical corner at 0.8 V and 0.9 V drain supply |
| `make test` | runs the pytest cases, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

`.ci/run` installs what it needs and calls `make test`.

## Blocks

Each block is one hand-written SPICE subcircuit in `circuits/`, and `circuits/pa_top.spice` instantiates them one level down with the two Q 15 inductors (`models/ind_q15.spice`).

| Block | Function | Ground |
|---|---|---|
| `pa_input` | 50 ohm termination, AC-coupled inverter self-biased through rhigh, stopped by `en` | vss |
| `pa_driver` | tapered sg13_lv inverters | vss |
| `pa_drvlast` | last inverter with its local vdd decoupling | pgnd |
| `pa_gate` | coupling MIM, clamp that sets the gate's low level, pull-down while disabled | pgnd |
| `pa_switch` | twenty-four 100 um sg13_hv NMOS in parallel and the MIM share of the shunt capacitance | pgnd |
| `pa_outcaps` | series resonator capacitor, match capacitor, vdrain decoupling | pgnd, vss |
| `det_peak` | MIM divider, bias of the rectifier inputs, hold capacitors, bias currents, enable | vss |
| `det_pair` | diode-connected rectifier and its unexcited replica | vss |
| `det_buf` | source-follower pair | vss |

## Top-level ports

| Port | Direction | Level | Use |
|---|---|---|---|
| rf_in | input | 0 dBm available from 50 ohm | 1.95 GHz drive |
| rf_out | output | about 1 V peak into 50 ohm | RF output |
| pa_en, det_en | input | CMOS on vdd | enable the chain, power the detector |
| det_p, det_n | output | analog | detector reading, differential |
| vdd, vss | supply | 1.14 to 1.26 V | input stage, driver, detector |
| vdrain | supply | 0.8 to 0.9 V, 0.5 to 0.9 V in test | drain supply through L_feed |
| pgnd | ground | | switch, shunt capacitor and last-stage return |

## Benches

The benches are plain ngspice decks in `benches/`. Each one places the die in `benches/pa_fixture.spice`, which holds the 0 dBm, 50 ohm source with its pad, 1 nH and 0.1 ohm supply leads, the 0.2 nH ground return, the 50 ohm load and two real inverters on each enable.

| Bench | Prints |
|---|---|
| `pa_tran` | output power, drain efficiency, drain-source and gate-drain peaks, gate-source extremes, supply powers, turn-on voltage share, second harmonic |
| `det_acc` | detector error after the one-point trim, the stepped run's temperature, each step's settling slope |
| `startup` | time from the `pa_en` edge to within 1 dB of the settled output, the burst's drain-source peak, the drain current while disabled |
| `no_drive` | supply currents and gate level with `pa_en` high and no carrier |
| `input_loop` | phase margin of the input stage's self-bias loop |

## Repository

| Folder | Holds |
|---|---|
| `circuits/` | one subcircuit a block, and `pa_top.spice` |
| `models/` | the Q 15 inductor model |
| `benches/` | ngspice decks and the test fixture |
| `becsynth/` | sizing script, tester procedure, detector law and waveform measurements |
| `signoff/` | the sign-off configuration, the locked limits and `pending` |
| `tests/` | pytest cases, own inputs in `tests/cases/` |
| `doc/` | design review table, design run, failure notes |
