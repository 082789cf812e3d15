# becsynth: 1.95 GHz class-E power amplifier on IHP SG13G2

becsynth is a fully integrated, single-ended class-E power amplifier for the transmitter of a low-power radio transceiver, designed at transistor level on IHP SG13G2. It delivers at least 9 dBm into 50 ohm from a 0.8 V drain supply and carries an on-die power detector that a production tester reads in test mode.

The switch and its load network are sized with the loss-aware class-E algorithm of *Parasitics Accommodation in the Class-E Power Amplifier Design* (Section 3.1), which counts the switch on-resistance, the shunt capacitor's loss and the 0.2 nH ground return that the switch and the shunt capacitor share. `becsynth/classe.py` extends it to a finite DC feed, because an RF choke of Q 15 would drop too much of the supply. The switch's own output capacitance is part of the shunt capacitance, and a MIM capacitor supplies the rest.

```
             vdd (1.2 V)                                               vdrain (0.8-0.9 V)
                |                                                            |   49 pF to pgnd
                |                                                         L_feed 2.14 nH (Q 15)
 rf_in -> [pa_input] -> [pa_driver] -> [pa_drvlast] -> [pa_gate] --gate--> [pa_switch] --drain-- C_s --- L_s 6.4 nH (Q 15) --+-- rf_out -> 50 ohm
        (vss) ^ en         (pgnd)         (pgnd)       C_c, clamp |       2.8 mm hv NMOS + MIM     pa_outcaps                 |
             |                                         pull-down  |             |                                     trap: 0.707 pF + 2.36 nH (3.9 GHz)
          pa_en                                                   +------- pgnd +---- L_gnd 0.2 nH to board ground
 rf_out --[det_peak: divider, bias, hold]--[det_pair: rectifier + replica]--[det_buf: follower pair]--> det_p, det_n   (det_en)
```

## Results

Every figure below comes from a transistor-level simulation in which the drawn blocks (`pa_switch`, `pa_drvlast`, `det_pair`) are their extracted netlists, capacitance only with the drawn fingers merged into the schematic's devices, and every other block is its schematic (the extracted core). signoff words such a mix as met on the schematic, because seven blocks are not drawn. The figures come from `signoff run signoff/pa.toml --release`, run once in the checkout at commit f69ada0 (with the second-harmonic trap; its uncommitted changes were documents only), which ended SIGNOFF PASS with every release bar met: 24 of 24 specification items and 3 of 3 planted faults. The two crossing rows come from the crossing runs of [doc/crossings.md](doc/crossings.md) and from `signoff run signoff/pa_crossings.toml` in the clean-clone runs named under Run time. The limits are the specification's, and the rows below the specification's are the project's own. A row that is not met stands in `signoff/pending`. The crossings (best-case passives against slow transistors, worst-case against fast ones, fast and hot at both vdd limits) are in [doc/crossings.md](doc/crossings.md).

| Row | Limit | tt | slow_cold | slow_hot | fast_cold | Run |
|---|---|---|---|---|---|---|
| function_typ (0.8 V) | at least 9 dBm | 10.74 | | | | `pa_tran` |
| pout (0.8 V) | at least 9 dBm | 10.74 | 10.46 | 9.69 | 11.22 | `pa_tran` |
| drain_efficiency (0.8 and 0.9 V, worst) | at least 35 % | 55.6 | 51.1 | 46.4 | 61.2 | `pa_tran` |
| vds_peak (0.9 V) | at most 3.6 V | 2.94 | 2.88 | 2.67 | 3.07 | `pa_tran` |
| supply_power (0.9 V) | at most 60 mW | 52.9 | | | | `pa_tran` |
| zvs (worst) | at most 20 % | 6.7 | 3.6 | 8.0 | 8.2 | `pa_tran` |
| detector_error (worst of 10 samples) | at most 1.5 dB | 0.042 | 0.140 | 0.125 | 0.176 | `det_acc` |
| startup | at most 200 ns | 36.4 | 72.3 | 58.5 | 24.6 | `startup` |
| input_stability | at least 45 deg | 90.2 | 74.9 | 83.8 | 96.0 | `input_loop` |
| burst_vds_peak (0.9 V) | at most 3.6 V | 2.94 | 2.88 | 2.67 | 3.07 | `startup` |
| disabled_drain_current | at most 10 uA | 1.54 | 1.82 | 0.55 | 2.31 | `startup` |
| idle_drain_current | at most 100 uA | 0.27 | 0.03 | 0.07 | 0.84 | `no_drive` |
| lv_supply_stress (0.9 V) | at most 1.5 V | 1.217 | 1.154 | 1.153 | 1.280 | `pa_tran` |
| lv_drain_source_stress (0.9 V) | at most 1.5 V | 1.286 | 1.267 | 1.243 | 1.332 | `pa_tran` |
| pout_passive_crossing (ss, bcs, 85 C, 0.8 V) | at least 9 dBm | 9.60 at ss_bcs_hot | | | | `pa_tran`, `signoff/pa_crossings.toml` |
| idle_drain_current_fast_hot (10 samples) | at most 100 uA | 2.13 to 2.14 over ff_hot_low, ff_hot_high and ff_wcs_hot | | | | `no_drive`, `signoff/pa_crossings.toml` |
| drain_efficiency_typ (stretch) | 55 % | 55.6 (56.2 at 0.8 V) | | | | `pa_tran`, met |
| second_harmonic (0.9 V, stretch) | below -30 dBc | -42.9 | -32.2 | -32.4 | -32.0 | `pa_tran`, met |
| model_pout | at most 0.7 dB | 0.243 | 0.447 | 0.466 | 0.137 | `model_cmp`, the model against the extracted core ([doc/model.md](doc/model.md)) |
| driven_switch_ron | at most 2.4 ohm | 1.34 | 1.39 | 2.22 | 0.84 | `model_cmp`, extracted switch |
| logic_bench (failed checks) | at most 0 | 0 | | | | `logic_sim`, RTL in Icarus against a behavioural PA |
| logic_reset (unknown outputs after reset) | at most 0 | 0 | | | | `logic_sim`, RTL in Icarus |
| ready_after_settling | at least 0 ns | 210.2 | 160.9 | 172.7 | 228.2 | `ctrl_cosim`, RTL in Icarus driving the extracted core ([doc/pa_ctrl.md](doc/pa_ctrl.md)) |
| flow_violations, setup and hold slacks at slow and fast | 0 violations, slacks at least 0 ns | 0; setup 15.00 and 15.49 ns, hold 0.299 and 0.132 ns (slow, fast) | | | | `logic_flow`, routed standard-cell layout with its extracted parasitics ([doc/flow.md](doc/flow.md)) |

In the same `pa_tran` run at tt and 0.9 V, the supply power splits into about 25.8 mW of vdd and 27.1 mW of vdrain (extracted core). At 0.9 V the switch's gate-drain peak reaches 2.84 V at ff_wcs_cold (`signoff sim signoff/crossings/passives.toml pa_tran`, extracted core, [doc/crossings.md](doc/crossings.md)), under the model card's 3.0 V warning level, and its drain-source peak (at most 3.14 V, ff_wcs_cold) meets both the specification's 3.6 V and the 3.3 V that the process specification rates for the hv device with a 0.6 um channel. The 0.45 um channel is kept because a 0.6 um switch of the same r_on needs a third more width, so its output capacitance would take most of the shunt capacitance. The match capacitor is the capacitor of a series trap at 3.9 GHz, which takes the second harmonic from about -17 dBc to -42.9 dBc at tt and about -32 dBc where the MIM sits at a corner ([doc/failures/second_harmonic.md](doc/failures/second_harmonic.md)).

The model's long records (output power, drain and overall efficiency against the drain supply at four corners, the harmonics to the fifth, output power against the load from 35 to 70 ohm, and the detector reading against output power) are in [doc/model_records.md](doc/model_records.md), made by `make model-records` on the model.

The datasheet for integrating the IP, with its pins, ratings, figures on the extracted core, typical curves, test-mode procedure and board, is [doc/datasheet.md](doc/datasheet.md).

## Run time

The last `.ci/run` (commit 530756d, clean clone, empty HOME) took 43 min 44 s of wall time on 8 cores and 251 core-minutes (user time). It ended with exit 0 and SIGNOFF PASS for every configuration: `pa` (24 of 24 specification items in 1918 s, 3 of 3 planted faults in 454 s), `pa_crossings` (135 s), `pa_switch`, `pa_drvlast` and `det_pair`; pytest gave 176 passed and 2 listed misses. Every row figure of `pa` equals the release run's in all digits written (119 values compared). The run before it, on commit 479f09b, took 43 min 53 s and 254 core-minutes.

That misses the 30 minutes that CI aims at, and the miss stands in `signoff/pending` as `ci_time`. It comes from this machine, not from the circuit: its cores run at 2.0 GHz, and the same `pa_tran` deck at tt took 113 core-seconds here with the second-harmonic trap and 112 with the trap taken out of the same deck (the network of commit 98c935e), against about 65 on the machine where the earlier runs were timed. There, the clean-clone run of commit 98c935e took 27 min 58 s and 156 core-minutes. About half of the core time is the 40 mismatch runs of `det_acc`, whose sample count is the specification's.

Seconds of one run of each bench on this machine at tt, alone (`signoff sim`), or, where marked, the range over the corners in the release run, where up to 8 runs shared the 8 cores:

| Bench | Seconds a run | Runs in CI |
|---|---|---|
| `pa_tran` | 113 alone; 112 to 123 in the release run | 8 in `pa.toml`, 1 in `pa_crossings.toml` |
| `det_acc` | 131 to 215 in the release run | 40 |
| `startup` | 94 to 121 in the release run | 8 |
| `no_drive` | 17 to 20 in the release run | 4 in `pa.toml`, 30 in `pa_crossings.toml` |
| `input_loop` | under 2 | 4 |
| `ctrl_cosim` | 455 alone; 367 to 493 in the release run | 4 |
| `model_cmp` | 102 to 127 in the release run | 4 |
| `logic_flow` | 169 in the release run | 1 |
| `logic_sim` | a few | 1 |
| planted faults (`zvs`, `driven_switch_ron`, `logic_bench`), each rerunning its row at every corner | 454 s of wall time for the three | 3 |

`doc/bench_time.md` compares the shortened benches with their earlier windows, and says why `det_acc` waits 80 ns before its trim and first step.

Two pytest cases are listed misses (`xfail`): the published C_x of the sizing example, which the printed equations reproduce only to 8.8 % (`doc/failures/sizing_published_cx.md`), and a finite-feed case at omega L_feed = 30 R, where the solver is still 5 to 10 % from the choke values (`doc/failures/sizing_feed_tie.md`).

## Commands

You need the tools of the kit on PATH (ngspice 45 with the IHP SG13G2 models under `$PDK_ROOT`), Python 3 and `signoff`, the project's sign-off command. Only a `signoff run` that ends with SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make typical` | installs the Python packages, runs the sizing script, then simulates the whole circuit at the typical corner at 0.8 V and 0.9 V drain supply |
| `make layout` | runs each block's Magic script in `layout/` and writes its GDS under `build/layout/` |
| `make extract` | extracts each drawn block with `signoff extract` and merges its fingers into the schematic's devices (`build/reduced/`) |
| `make layout-png` | draws the layout pictures in `doc/` with KLayout (`$PYTHON_EXE`) |
| `make flow` | takes the controller (`rtl/pa_ctrl.sv`) through the stock OpenROAD flow and prints its violations and slacks ([doc/flow.md](doc/flow.md)) |
| `make model` | compiles `models/pa_model.va` with OpenVAF into `build/models/pa_model.osdi` |
| `make model-records` | the records too long for CI, on the model: fits it at tt, slow_cold, slow_hot and fast_cold with `model_cmp`, then runs it over the drain supply (0.5 to 0.9 V) and the load (35 to 70 ohm) and writes [doc/model_records.md](doc/model_records.md) and its plot (`RECORD_JOBS`, default 4, model runs at once) |
| `make test` | runs the pytest cases, builds and extracts the drawn blocks, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

`.ci/run` installs what it needs and calls `make test`. Magic must be on PATH for the drawn blocks.

## Blocks

Each block is one hand-written SPICE subcircuit in `circuits/`, and `circuits/pa_top.spice` instantiates them one level down with the three Q 15 inductors of `models/ind_q15.spice` (feed, series arm and second-harmonic trap). Three blocks are drawn, each by one Magic script from the kit's device generators, and every bench simulates their extracted netlists. Each has a sign-off configuration of kind analog with DRC, LVS and one row on the block alone.

| Drawn block | Script | Area | Own row | Note |
|---|---|---|---|---|
| `pa_switch` | `layout/pa_switch.tcl` | 180 x 82 um | on-resistance at a 1.266 V gate, at most 2.4 ohm (`signoff/pa_switch.toml`) | [doc/layout_pa_switch.md](doc/layout_pa_switch.md) |
| `pa_drvlast` | `layout/pa_drvlast.tcl` | 282 x 99 um | slower output edge into the gate's load, at most 150 ps (`signoff/pa_drvlast.toml`) | [doc/layout_pa_drvlast.md](doc/layout_pa_drvlast.md) |
| `det_pair` | `layout/det_pair.tcl` | 28 x 11 um | pair offset over 10 mismatch samples, at most 5 mV (`signoff/det_pair.toml`) | [doc/layout_det_pair.md](doc/layout_det_pair.md) |

![pa_switch layout](doc/layout_pa_switch.png)

| Block | Function | Ground |
|---|---|---|
| `pa_supply` | rsil filter from vdd to `vdd_quiet`, MOS decoupling to vss | vss |
| `pa_input` | 50 ohm termination, AC-coupled inverter self-biased through rhigh, stopped by `en` | vss |
| `pa_driver` | tapered sg13_lv inverters | pgnd |
| `pa_drvlast` | last inverter with its vdd decoupling (MOS) | pgnd |
| `pa_gate` | coupling MIM, clamp that sets the gate's low level from an hv replica and an rppd ratio, drive sense that holds the reference off with no carrier, pull-down while disabled | pgnd |
| `pa_switch` | twenty-eight 100 um sg13_hv NMOS in parallel and the MIM share of the shunt capacitance | pgnd |
| `pa_outcaps` | series resonator capacitor, the second-harmonic trap's capacitor (the match capacitor), vdrain decoupling (MOS) | pgnd |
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
| vdd | supply | 1.14 to 1.26 V | input stage and detector (through the on-die filter to `vdd_quiet`), driver, last stage, gate bias; 1 nH lead |
| vss | ground | | input stage, its 50 ohm termination and the detector; two bond wires of its own, 0.5 nH |
| vdrain | supply | 0.8 to 0.9 V, 0.5 to 0.9 V in test | drain supply through L_feed |
| pgnd | ground | | switch, shunt capacitor, driver, last stage, gate bias, output capacitors and vdrain decoupling; 0.2 nH downbonds, never joined to vss on die |

## Benches

The benches are plain ngspice decks in `benches/`. Each one places the die in `benches/pa_fixture.spice`, which holds the 0 dBm, 50 ohm source with its pad, 1 nH and 0.1 ohm supply leads, the 0.2 nH pgnd return, the 0.5 nH vss return (two bond wires), the 50 ohm load and two real inverters on each enable.

| Bench | Prints |
|---|---|
| `pa_tran` | output power, drain and overall efficiency, drain-source and gate-drain peaks, gate-source extremes, supply powers, turn-on voltage share, second harmonic, largest lv supply and drain-source voltages |
| `det_acc` | detector error after the one-point trim, the stepped run's temperature, each step's settling slope |
| `startup` | time from the `pa_en` edge to within 1 dB of the settled output, the burst's drain-source peak, the drain current while disabled |
| `no_drive` | supply currents and gate level with `pa_en` high and no carrier |
| `input_loop` | phase margin of the input stage's self-bias loop |
| `switch_char` | the switch at the gate levels of the whole circuit: r_on, saturation current, peak channel current, shunt capacitance (no row) |
| `model_cmp` | command bench: fits the Verilog-A model to the extracted switch and the gate waveform of the whole circuit, then the output power of the model and of the transistors at 0.8 V and their difference ([doc/model.md](doc/model.md)) |

## Repository

| Folder | Holds |
|---|---|
| `circuits/` | one subcircuit a block, and `pa_top.spice` |
| `layout/` | one Magic script a drawn block, the finger merge of the extracted netlists, the rails' calculation and the picture script |
| `rtl/` | the enable sequencer `pa_ctrl.sv` |
| `models/` | the Q 15 inductor model, the Verilog-A model of the PA and its top level |
| `benches/` | ngspice decks and the test fixture |
| `becsynth/` | sizing script, tester procedure, detector law and waveform measurements |
| `signoff/` | the sign-off configuration, the locked limits and `pending` |
| `tests/` | pytest cases, own inputs in `tests/cases/` |
| `doc/` | design review table, design run, failure notes |
