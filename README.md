# becsynth: 1.95 GHz class-E power amplifier on IHP SG13G2

becsynth is a fully integrated, single-ended class-E power amplifier for the transmitter of a low-power radio transceiver, designed at transistor level on IHP SG13G2. It delivers at least 9 dBm into 50 ohm from a 0.8 V drain supply with anything from -6 to +3 dBm of available drive, keeps its switch inside its ratings into a settled 3:1 load mismatch, and carries an on-die power detector that a production tester reads in test mode. A second top, `pa_top_hp`, runs the same chain from a 1.5 V drain supply with a cascoded switch and delivers 15 to 16 dBm ([doc/hp_mode.md](doc/hp_mode.md)).

The switch and its load network are sized with the loss-aware class-E algorithm of *Parasitics Accommodation in the Class-E Power Amplifier Design* (Section 3.1), which counts the switch on-resistance, the shunt capacitor's loss and the 0.2 nH ground return that the switch and the shunt capacitor share. `becsynth/classe.py` extends it to a finite DC feed, because an RF choke of Q 15 would drop too much of the supply. The switch's own output capacitance is part of the shunt capacitance, and a MIM capacitor supplies the rest.

```
             vdd (1.2 V)                                               vdrain (0.8-0.9 V)
                |                                                            |   49 pF to pgnd
                |                                                         L_feed 2.14 nH (Q 15)
 rf_in -> [pa_input] -> [pa_driver] -> [pa_drvlast] -> [pa_gate] --gate--> [pa_switch] --drain-- C_s --- L_s 6.4 nH (Q 15) --+-- rf_out -> 50 ohm
      two stages (vss)      (pgnd)         (pgnd)      29 pF,     |       2.8 mm hv NMOS + MIM     pa_outcaps                 |
             ^ pa_en                                   clamp      |             |                                     trap: 0.707 pF + 2.36 nH (3.9 GHz)
                                                                  +------- pgnd +---- L_gnd 0.2 nH to board ground
 rf_out --[det_peak: divider, bias, hold]--[det_pair: rectifier + replica]--[det_buf: follower pair]--> det_p, det_n   (det_en)
```

The high-power mode, `pa_top_hp`:

```
             vdd (1.2 V)                                                               vdrain (1.4-1.6 V)
                |                                                                            |  118 pF MIM + hv MOS to pgnd
                |                                                                     L_feed 1.43 nH (Q 15)
 rf_in -> [pa_input] -> [pa_driver] -> [pa_drvlast_hp] -> [pa_gate_hp] --gate--> [pa_switch_casc] --drain-- C_s --- L_s 5.3 nH --+-- rf_out -> 50 ohm
      two stages (vss)      (pgnd)        x1.5 last stage      44 pF, clamp   |  4.0 mm lower + 4.0 mm upper     pa_outcaps_hp     |
                                                    |                          |  upper in isolated p-well                          trap: 0.707 pF + 2.36 nH
                                                    +--> [pa_casc_bias] --bias-+-- 1 kohm, 15 pF: upper gate
                                                         doubler, about 2 V
 rf_out --[det_peak_hp: divider 14/14 um, bias, hold]--[det_pair]--[det_buf]--> det_p, det_n   (det_en)
```

## Results

Every figure below comes from a transistor-level simulation of the extracted core: the seven drawn blocks (`pa_input`, `pa_driver`, `pa_drvlast`, `pa_gate`, `pa_switch`, `pa_outcaps`, `det_pair`) are their extracted netlists, capacitance only with the drawn fingers merged into the schematic's devices, and `pa_supply`, `det_peak` and `det_buf` are schematics. signoff words such a mix as met on the schematic, because three blocks are not drawn. The figures come from the clean-clone `.ci/run` on commit de5959b named under Run time, which ended SIGNOFF PASS for every configuration. `make mismatch` and the crossings name their own runs. The limits are the specification's, and the rows below the specification's are the project's own. A row that is not met stands in `signoff/pending`. The crossings (best-case passives against slow transistors, worst-case against fast ones, fast and hot at both vdd limits) are in [doc/crossings.md](doc/crossings.md), and 3:1 at eight phases and every corner in [doc/mismatch.md](doc/mismatch.md).

| Row | Limit | tt | slow_cold | slow_hot | fast_cold | Run |
|---|---|---|---|---|---|---|
| function_typ (0.8 V) | at least 9 dBm | 10.77 | | | | `pa_tran` |
| pout (0.8 V) | at least 9 dBm | 10.77 | 10.66 | 9.99 | 11.15 | `pa_tran` |
| pout_low_drive (0.8 V, -6 dBm available) | at least 9 dBm | 10.76 | 10.65 | 9.97 | 11.15 | `pa_tran` |
| drain_efficiency (0.8 and 0.9 V, worst) | at least 35 % | 55.6 | 53.0 | 48.3 | 59.8 | `pa_tran` |
| vds_peak (0.9 V) | at most 3.6 V | 2.95 | 2.92 | 2.72 | 3.07 | `pa_tran` |
| supply_power (0.9 V) | at most 60 mW | 51.7 | | | | `pa_tran` |
| zvs (worst) | at most 20 % | 5.4 | 2.9 | 6.9 | 6.4 | `pa_tran` |
| detector_error (worst of 10 samples) | at most 1.5 dB | 0.061 | 0.175 | 0.108 | 0.179 | `det_acc` |
| startup | at most 200 ns | 13.3 | 22.1 | 19.0 | 8.7 | `startup` |
| input_stability | at least 45 deg | 110.2 | 94.5 | 104.6 | 113.7 | `input_loop` |
| gain_stage_stability | at least 45 deg | 107.9 | 111.2 | 112.8 | 108.2 | `input_loop` |
| burst_vds_peak (0.9 V) | at most 3.6 V | 2.95 | 2.92 | 2.72 | 3.11 | `startup` |
| carrier_stop_vds_peak (0.9 V, pa_en high, carrier stopped or faded over 20 ns, worst) | at most 3.6 V | 3.02 | 3.20 | 2.84 | 3.10 | `carrier_stop` |
| carrier_stop_gate_rest (the same runs, worst) | at most 3 ns | 1.55 | 2.13 | 2.12 | 1.17 | `carrier_stop` |
| carrier_stop_vds_peak_low_drive (0.9 V, pa_en high, -6 dBm, carrier stopped) | at most 3.6 V | 3.05 | 3.31 | 2.89 | 3.12 | `carrier_stop` |
| disabled_drain_current | at most 10 uA | 1.31 | 1.43 | 0.47 | 2.00 | `startup` |
| idle_drain_current | at most 100 uA | 0.27 | 0.03 | 0.07 | 0.84 | `no_drive` |
| lv_supply_stress (0.9 V) | at most 1.5 V | 1.212 | 1.151 | 1.150 | 1.275 | `pa_tran` |
| lv_drain_source_stress (0.9 V) | at most 1.5 V | 1.268 | 1.268 | 1.245 | 1.309 | `pa_tran` |
| gate_high_level (0.9 V, the lv clamp's source to bulk) | at most 1.5 V | 1.420 | 1.405 | 1.391 | 1.426 | `pa_tran` |
| vds_peak_high_drive (0.9 V, +3 dBm) | at most 3.6 V | | | | 3.067 | `pa_tran` |
| lv_supply_stress_high_drive, lv_drain_source_stress_high_drive (0.9 V, +3 dBm) | at most 1.5 V | | | | 1.275, 1.312 | `pa_tran` |
| mismatch_vds_peak (0.9 V, 3:1 at 135, 180 and 225 deg) | at most 4.5 V | | | | 3.652 | `pa_tran` |
| mismatch_vgd_peak | at most 3.3 V | | | | 3.148 | `pa_tran` |
| mismatch_vgs_peak | at most 3.3 V | | | | 1.447 | `pa_tran` |
| mismatch_gate_high_level | at most 1.5 V | | | | 1.447 | `pa_tran` |
| mismatch_lv_supply_stress, mismatch_lv_drain_source_stress | at most 1.5 V | | | | 1.274, 1.328 | `pa_tran` |
| pout_passive_crossing (ss, bcs, 85 C, 0.8 V) | at least 9 dBm | 9.92 at ss_bcs_hot | | | | `pa_tran`, `signoff/pa_crossings.toml` |
| pout_low_drive_crossing (0.8 V, -6 dBm available) | at least 9 dBm | 10.56 at ss_bcs_cold, 9.91 at ss_bcs_hot | | | | `pa_tran`, `signoff/pa_crossings.toml` |
| pout_enable_low_drive_crossing, drain_efficiency_enable_low_drive_crossing (ss_bcs_cold, 0.8 V, -6 dBm, pa_en raised at four phases of the carrier) | at least 9 dBm, 35 % | 10.56 dBm and 56.4 % at each of the four phases | | | | `pa_tran`, `signoff/pa_crossings.toml` |
| idle_drain_current_fast_hot (10 samples) | at most 100 uA | 2.14 over ff_hot_low, ff_hot_high and ff_wcs_hot | | | | `no_drive`, `signoff/pa_crossings.toml` |
| drain_efficiency_typ (stretch) | 55 % | 55.6 | | | | `pa_tran`, met |
| second_harmonic (0.9 V, stretch) | below -30 dBc | -41.9 | -32.0 | -32.5 | -33.0 | `pa_tran`, met |
| model_pout | at most 0.7 dB | 0.217 | 0.296 | 0.339 | 0.200 | `model_cmp`, the model against the extracted core, clean-clone run of commit de5959b ([doc/model.md](doc/model.md)) |
| model_enable_edge (the model through a pa_en edge, against the model enabled from the start) | at most 0.1 dB | 0.043 | 0.042 | 0.050 | 0.037 | `model_cmp`, the model alone, clean-clone run of commit de5959b |
| driven_switch_ron | at most 2.4 ohm | 1.31 | 1.27 | 2.03 | 0.85 | `model_cmp`, extracted switch |
| logic_bench (failed checks) | at most 0 | 0 | | | | `logic_sim`, RTL in Icarus against a behavioural PA |
| logic_reset (unknown outputs after reset) | at most 0 | 0 | | | | `logic_sim`, RTL in Icarus |
| ready_after_settling | at least 0 ns | 166.6 | 156.8 | 155.3 | 175.8 | `ctrl_cosim`, RTL in Icarus driving the extracted core ([doc/pa_ctrl.md](doc/pa_ctrl.md)) |
| flow_violations, setup and hold slacks at slow and fast | 0 violations, slacks at least 0 ns | 0; setup 15.04 and 15.49 ns, hold 0.297 and 0.129 ns (slow, fast) | | | | `logic_flow`, routed standard-cell layout with its extracted parasitics ([doc/flow.md](doc/flow.md)) |

The two rows zvs_typ and driven_switch_ron_slow_hot repeat zvs at tt and driven_switch_ron at slow_hot, so that the planted faults rerun one simulation each. In the same `pa_tran` run at tt and 0.9 V (extracted core), the supply power splits into 24.5 mW of vdd and 27.3 mW of vdrain, and the overall efficiency is 29.3 %.

Into 3:1 at eight phases and every corner (`make mismatch` on the netlists of commit 7ec6453, extracted core, [doc/mismatch.md](doc/mismatch.md)), the drain-source peak stays at or under 3.66 V and the gate-drain peak at or under 3.15 V (fast_cold, 180 deg), the gate's high level, which the lv clamp in `pa_gate` sees from source to bulk, at or under 1.46 V (slow_cold, 180 deg), and the lv supplies and inverter outputs at or under 1.35 V. The figures are settled; from the enable edge into 3:1 the switch's gate-drain exceeds 3.3 V for the first cycles at fast_cold. The 3.3 V maximum gate voltage of the hv device is the tightest rating, with 0.15 V to spare. The 0.45 um switch channel is kept because a 0.6 um switch of the same r_on needs a third more width, so its output capacitance would take most of the shunt capacitance. The match capacitor is the capacitor of a series trap at 3.9 GHz, which takes the second harmonic from about -17 dBc to about -42 dBc at tt and about -32 dBc where the MIM sits at a corner ([doc/failures/second_harmonic.md](doc/failures/second_harmonic.md)).

The model's long records (output power, drain and overall efficiency against the drain supply at four corners, the harmonics to the fifth, output power against the load from 35 to 70 ohm, and the detector reading against output power) are in [doc/model_records.md](doc/model_records.md), made by `make model-records` on the model at commit ec0a48a.

The datasheet for integrating the IP, with its pins, ratings, figures on the extracted core, drive-range and mismatch tables, typical curves, test-mode procedure and board, is [doc/datasheet.md](doc/datasheet.md).

## High-power mode

`pa_top_hp` (`signoff/pa_hp.toml`) shares the input stage, the first driver stages and the detector's pair and followers with `pa_top`. Its own blocks are schematics, and the drawn shared blocks are extracted. Its corners are the base mode's with the mode's drain supply (1.5 V at tt, 1.4 V at the slow corners, 1.6 V at fast_cold), and every row is the project's own. The figures come from the same clean-clone `.ci/run` of commit de5959b, which ended SIGNOFF PASS for `signoff/pa_hp.toml`, its planted bias fault included.

| Row | Limit | tt | slow_cold | slow_hot | fast_cold | Run |
|---|---|---|---|---|---|---|
| hp_pout (1.5 V) | at least 14.5 dBm | 15.77 | 16.06 | 15.10 | 15.88 | `pa_tran_hp` |
| hp_drain_efficiency (1.4 and 1.6 V, worst) | at least 40 % | 46.9 | 50.8 | 45.4 | 44.6 | `pa_tran_hp` |
| hp_overall_efficiency (1.5 V) | at least 30 % | 32.4 |  |  |  | `pa_tran_hp` |
| hp_cascode_bias (1.5 V, lowest in the window) | at least 1.8 V | 1.956 | 1.829 | 1.849 | 2.039 | `pa_tran_hp` |
| hp_vds_stress (1.6 V, either device) | at most 3.3 V | 2.688 | 2.489 | 2.321 | 2.908 | `pa_tran_hp` |
| hp_gate_stress (1.6 V, gate-drain or gate-source of either device) | at most 3.3 V | 2.269 | 2.072 | 1.920 | 2.487 | `pa_tran_hp` |
| hp_lv_stress (1.6 V, doubler included) | at most 1.5 V | 1.260 | 1.242 | 1.208 | 1.317 | `pa_tran_hp` |
| hp_junction_stress (1.6 V) | at most 10 V | 4.08 | 4.25 | 3.86 | 4.17 | `pa_tran_hp` |
| hp_burst_vds_stress, hp_burst_gate_stress (1.6 V) | at most 3.3 V | 2.698, 2.279 | 2.534, 2.269 | 2.332, 1.931 | 2.914, 2.548 | `startup_hp` |
| hp_stop_vds_stress, hp_stop_gate_stress (1.6 V, pa_en high, carrier stopped or faded over 20 ns, worst) | at most 3.3 V | 2.612, 2.188 | 2.391, 2.250 | 2.112, 1.932 | 2.877, 2.452 | `carrier_stop_hp` |
| hp_stop_gate_rest (the same runs, worst) | at most 3 ns | 1.49 | 2.06 | 2.06 | 1.12 | `carrier_stop_hp` |
| hp_startup (1.6 V) | at most 200 ns | 37.4 | 65.6 | 62.1 | 28.7 | `startup_hp` |
| hp_disabled_drain_current (1.6 V) | at most 10 uA | 0.80 | 1.17 | 0.18 | 1.89 | `startup_hp` |
| hp_upper_gate_off (1.6 V, pa_en low) | at most 0.1 V | 0.0001 | 0.0002 | 0.0001 | 0.0004 | `startup_hp` |
| hp_idle_drain_current (1.6 V) | at most 100 uA | 0.12 | 0.002 | 0.22 | 0.08 | `no_drive_hp` |
| hp_detector_error (no mismatch) | at most 1.5 dB | 0.013 | 0.202 | 0.176 | 0.206 | `det_acc_hp` |
| hp_mismatch_vds_stress (1.6 V, 3:1 at 135, 180 and 225 deg) | at most 4.5 V |  |  |  | 3.237 | `pa_tran_hp` |
| hp_mismatch_gate_stress | at most 3.3 V |  |  |  | 2.808 | `pa_tran_hp` |
| hp_mismatch_lv_stress | at most 1.5 V |  |  |  | 1.321 | `pa_tran_hp` |

The row hp_cascode_bias_typ repeats hp_cascode_bias at tt, so that the planted bias fault (`tests/faults/casc_bias_pump_phase.patch`) reruns one transient. The network was not sized from the stack's drain charge, and the drain stands at 37 to 49 % of its peak when the lower gate turns on, so the stack does not switch at zero voltage (`signoff/pending`, hp_network_sizing). The detector with 10 mismatch samples, 3:1 at eight phases and the crossings are make targets (`make hp-records`, `make hp-crossings`), recorded in [doc/detector_hp.md](doc/detector_hp.md), [doc/mismatch_hp.md](doc/mismatch_hp.md) and [doc/crossings.md](doc/crossings.md). They ran on commit 337e9df, before the drive sense, the input stage's offsets and its class-AB bias, and were not run again after them. They held every limit except one: at the crossing ff_hot_high and 1.4 V the drain efficiency was 39.0 % against 40 %, which stands in `signoff/pending`.

## Run time

CI is sized by a ratio that holds on any machine: the user time of a clean-clone `.ci/run` must stay under 100 times the user time of one `pa_tran` run at tt and 0.8 V, measured alone on the same machine. The clean-clone runs, both modes together, miss that budget: 167 times at commit d516813 alone on the machine, 202 times at commit 7ec6453 beside the records, 175 times at commit de5959b and 128 times at commit 0bfcc8b, each alone on the machine; one `pa_tran` on the same deck took 74.79 to 86.34 s after the first of those two runs and 105.89 to 115.76 s after the second, so the ratio moves with the machine's speed as much as with the benches.

| Run (this machine, 8 cores at 2.0 GHz) | User time | Wall time |
|---|---|---|
| clean-clone `.ci/run`, empty HOME, commit b0f9d5a | 15,838 s (264.0 core-minutes) | 50 min 14 s |
| one `pa_tran` run at tt and 0.8 V alone, on that run's deck, three runs one after another | 89.05 to 100.69 s, median 95.70 s | |
| ratio | 165 at the median (157 to 178) | |
| clean-clone `.ci/run`, empty HOME, commit ec0a48a (the model's enable-edge run added), beside the next run for most of its time | 16,829 s (280.5 core-minutes), 176 times the same median | 67 min 28 s |
| clean-clone `.ci/run`, empty HOME, commit a7df3e5 (documents on top of ec0a48a), beside that run for most of its time | 18,315 s (305.3 core-minutes), 191 times the same median | 68 min 17 s |
| clean-clone `.ci/run`, empty HOME, commit d516813 (the low-drive rows added: 4 `pa_tran` and 4 `carrier_stop` runs), alone on the machine but for a check of a few seconds at its start | 12,615 s (210.3 core-minutes) | 36 min 42 s |
| one `pa_tran` run at tt and 0.8 V alone, on that run's deck, three runs one after another | 74.38 to 77.22 s, median 75.33 s | |
| ratio | 167 at the median (163 to 170) | |
| clean-clone `.ci/run`, empty HOME, commit 7ec6453 (the input stage's class-AB bias), beside `make model-records`, `make mismatch`, `make stop-crossings` and 35 crossing runs for most of its time | 17,647 s (294.1 core-minutes) | 69 min 44 s |
| one `pa_tran` run at tt and 0.8 V alone, on that run's deck, three runs one after another | 86.79 to 101.59 s, median 87.38 s | |
| ratio | 202 at the median (174 to 203) | |
| clean-clone `.ci/run`, empty HOME, commit de5959b (wide-line spaces in the layouts of `pa_driver` and `pa_outcaps`), alone on the machine | 14,017 s (233.6 core-minutes) | 40 min 9 s |
| one `pa_tran` run at tt and 0.8 V alone, on that run's deck, three runs one after another | 74.79 to 86.34 s, median 80.19 s | |
| ratio | 175 at the median (162 to 187) | |
| clean-clone `.ci/run`, empty HOME, commit 0bfcc8b (documents on top of de5959b), alone on the machine | 14,426 s (240.4 core-minutes) | 42 min 58 s |
| one `pa_tran` run at tt and 0.8 V alone, on that run's deck, three runs one after another | 105.89 to 115.76 s, median 112.38 s | |
| ratio | 128 at the median (125 to 136) | |

For most of its time the run of commit b0f9d5a shared the machine with other simulations started beside it (the crossings of the carrier stop, the model's records and `make mismatch`), up to 20 runnable processes on the 8 cores, so its user time stands above what the machine gives it alone. The two benches that it added were timed alone at tt on its decks: `carrier_stop` 64.6 s (8 runs in CI, fade 0 and 20 ns at four corners) and `carrier_stop_hp` 120.2 s (8 runs), together about 25 core-minutes at those times.

The table below is the earlier breakdown, measured on the 2.6 GHz machine at commit 337e9df (8,340 s of user time, 150 times the median `pa_tran` of 55.48 s there), where each bench's core-seconds come from one run of its deck at tt, with ngspice on one thread, except `pa_tran` (the median) and `model_cmp` (the sum of its three ngspice runs). The CI column multiplies them by the runs that CI makes, faults included.

| Bench | Core-seconds, one run at tt | Runs in CI | Core-minutes in CI, at those times |
|---|---|---|---|
| `pa_tran` | 55.5 | 20 (16 in `signoff/pa.toml`, 3 crossings, 1 fault) | 18.5 |
| `det_acc` | 59.2 | 40 (10 samples at 4 corners) | 39.5 |
| `ctrl_cosim` | 219.5 | 4 | 14.6 |
| `startup` | 50.3 at 0.85 V, 63.4 at 0.9 V | 8 | 7.6 |
| `model_cmp` | 59.8 | 5 (4, and 1 fault) | 5.0 |
| `no_drive` | 6.7 | 34 (4, and 30 crossing samples) | 3.8 |
| `input_loop` | 0.3 | 4 | 0.0 |
| `pa_tran_hp` | 102.2 at 1.5 V | 16 (12 at 1.4, 1.5 and 1.6 V, 3 mismatch phases, 1 fault) | 27.3 |
| `det_acc_hp` | 183.8 | 4 | 12.3 |
| `startup_hp` | 115.6 at 1.6 V | 4 | 7.7 |
| `no_drive_hp` | 11.7 at 1.6 V | 4 | 0.8 |
| Total of the benches | | | 136.9 |

At those times the benches alone came to 148 `pa_tran` runs. The budget stands open in `signoff/pending`. [doc/bench_time.md](doc/bench_time.md) says what each cut of the benches was checked against.

## Commands

You need the tools of the kit on PATH (ngspice 45 with the IHP SG13G2 models under `$PDK_ROOT`, Magic), Python 3 and `signoff`, the project's sign-off command. Only a `signoff run` that ends with SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make typical` | installs the Python packages, runs the sizing script, draws and extracts the drawn blocks, then simulates the whole circuit at the typical corner at 0.8 V and 0.9 V drain supply (2 min 4 s of wall time and 199.6 s of user time in a fresh clone with an empty HOME, commit 0bfcc8b, alone on the machine) |
| `make layout` | runs each block's Magic script in `layout/` and writes its GDS under `build/layout/` |
| `make extract` | extracts each drawn block with `signoff extract` and merges its fingers into the schematic's devices (`build/reduced/`) |
| `make layout-png` | draws the layout pictures in `doc/` with KLayout (`$PYTHON_EXE`) |
| `make flow` | takes the controller (`rtl/pa_ctrl.sv`) through the stock OpenROAD flow and prints its violations and slacks ([doc/flow.md](doc/flow.md)) |
| `make model` | compiles `models/pa_model.va` with OpenVAF into `build/models/pa_model.osdi` |
| `make model-records` | the records too long for CI, on the model: fits it at tt, slow_cold, slow_hot and fast_cold with `model_cmp`, then runs it over the drain supply (0.5 to 0.9 V) and the load (35 to 70 ohm) and writes [doc/model_records.md](doc/model_records.md) and its plot (`RECORD_JOBS`, default 4, model runs at once) |
| `make mismatch` | 3:1 at eight reflection phases at every corner on the extracted core, written with its misses into [doc/mismatch.md](doc/mismatch.md) (32 transients, 79 core-minutes and 13.5 minutes on the 8 cores of the 2.0 GHz machine) |
| `make hp-records` | the high-power mode's records too long for CI: the detector with 10 mismatch samples and 3:1 at eight phases, at every corner, written with their misses into [doc/detector_hp.md](doc/detector_hp.md) and [doc/mismatch_hp.md](doc/mismatch_hp.md) |
| `make stop-crossings` | `carrier_stop` and `carrier_stop_hp`, the carrier stopped or faded with `pa_en` high, at the six crossings, run once; the figures are in [doc/crossings.md](doc/crossings.md) |
| `make hp-crossings` | the high-power mode's `pa_tran_hp` and `no_drive_hp` at the six crossings of passive and transistor corners at 1.4, 1.5 and 1.6 V, run once; the figures are in [doc/crossings.md](doc/crossings.md) |
| `make test` | runs the pytest cases, builds and extracts the drawn blocks, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

`.ci/run` installs what it needs and calls `make test`.

## Blocks

Each block is one hand-written SPICE subcircuit in `circuits/`, and `circuits/pa_top.spice` instantiates them one level down with the three Q 15 inductors of `models/ind_q15.spice` (feed, series arm and second-harmonic trap), and `circuits/pa_top_hp.spice` does the same for the high-power mode. Seven blocks of the base mode are drawn, each by one Magic script from the kit's device generators, and every bench simulates their extracted netlists. Each has a sign-off configuration of kind analog with DRC, LVS and one row on the block alone, and each dropped its estimated wire loads when it was drawn. The areas are the drawn outlines, whose `BLOCK.area_um2` figures `signoff run signoff/BLOCK.toml` printed in the clean-clone `.ci/run` of commit b0f9d5a. None of the high-power mode's own blocks is drawn yet.

| Drawn block | Script | Area | Own row | Note |
|---|---|---|---|---|
| `pa_input` | `layout/pa_input.tcl` | 109.6 x 34.8 um | input reflection at 1.95 GHz, at most -10 dB (`signoff/pa_input.toml`) | [doc/layout_pa_input.md](doc/layout_pa_input.md) |
| `pa_driver` | `layout/pa_driver.tcl` | 70.5 x 28.9 um | slower output edge into the last stage, driven rail to rail with 100 ps edges, at most 150 ps (`signoff/pa_driver.toml`) | [doc/layout_pa_driver.md](doc/layout_pa_driver.md) |
| `pa_drvlast` | `layout/pa_drvlast.tcl` | 282 x 99 um | slower output edge into the gate's load, at most 150 ps (`signoff/pa_drvlast.toml`) | [doc/layout_pa_drvlast.md](doc/layout_pa_drvlast.md) |
| `pa_gate` | `layout/pa_gate.tcl` | 180.4 x 142.4 um | gate's high level with the last stage driving, at most 1.5 V (`signoff/pa_gate.toml`) | [doc/layout_pa_gate.md](doc/layout_pa_gate.md) |
| `pa_switch` | `layout/pa_switch.tcl` | 180 x 82 um | on-resistance at a 1.266 V gate, at most 2.4 ohm (`signoff/pa_switch.toml`) | [doc/layout_pa_switch.md](doc/layout_pa_switch.md) |
| `pa_outcaps` | `layout/pa_outcaps.tcl` | 182.4 x 64.5 um | series arm's capacitance at 1.95 GHz, 1.70 to 2.18 pF (`signoff/pa_outcaps.toml`) | [doc/layout_pa_outcaps.md](doc/layout_pa_outcaps.md) |
| `det_pair` | `layout/det_pair.tcl` | 28 x 11 um | pair offset over 10 mismatch samples, at most 5 mV (`signoff/det_pair.toml`) | [doc/layout_det_pair.md](doc/layout_det_pair.md) |

![pa_switch layout](doc/layout_pa_switch.png)

| Block | Function | Ground |
|---|---|---|
| `pa_supply` | rsil filter from vdd to `vdd_quiet`, MOS decoupling to vss | vss |
| `pa_input` | 50 ohm termination, two AC-coupled inverters self-biased through rhigh and stopped by `en`, each offset so that it rests on the switch-off side; the first inverter's PMOS gate coupled and biased apart from its NMOS gate, so the pair runs in class AB | vss |
| `pa_driver` | tapered sg13_lv inverters, drive sense that raises `hold` when a half-cycle outlasts 0.8 to 1.2 ns, and the first stage's header and pull-down that `hold` works | pgnd |
| `pa_drvlast` | last inverter with its vdd decoupling (MOS) | pgnd |
| `pa_gate` | 29 pF coupling MIM, clamp that sets the gate's low level from an hv replica and an rppd ratio, reference off and gate pulled to pgnd while `hold` is high, pull-down while disabled | pgnd |
| `pa_switch` | twenty-eight 100 um sg13_hv NMOS in parallel and the MIM share of the shunt capacitance | pgnd |
| `pa_outcaps` | series resonator capacitor, the second-harmonic trap's capacitor (the match capacitor), vdrain decoupling (MOS) | pgnd |
| `det_peak` | MIM divider, bias of the rectifier inputs, hold capacitors, bias currents, enable | vss |
| `det_pair` | diode-connected rectifier and its unexcited replica | vss |
| `det_buf` | source-follower pair | vss |
| `pa_drvlast_hp` | high-power mode: `pa_drvlast` with three devices a side | pgnd |
| `pa_gate_hp` | high-power mode: `pa_gate` with 44 pF of coupling and a 1.5 times wider clamp | pgnd |
| `pa_switch_casc` | high-power mode: 4.0 mm lower and 4.0 mm upper sg13_hv NMOS, the upper ones in an isolated p-well with their gate on 15 pF fed from the bias through 1 kohm | pgnd |
| `pa_casc_bias` | high-power mode: cross-coupled voltage doubler clocked by the last stage, about 2 V, off while `pa_en` is low | pgnd |
| `pa_outcaps_hp` | high-power mode: the base mode's series and trap capacitors, vdrain decoupling on hv MOS and 118 pF of MIM | pgnd |
| `det_peak_hp` | high-power mode: `det_peak` with a divider for readings of 0.8 to 1.6 V drain supply | vss |

## Top-level ports

| Port | Direction | Level | Use |
|---|---|---|---|
| rf_in | input | -6 to +3 dBm available from 50 ohm, 0 dBm typical | 1.95 GHz drive |
| rf_out | output | about 1 V peak into 50 ohm | RF output, 50 ohm nominal, safe into 3:1 at any phase |
| pa_en, det_en | input | CMOS on vdd | enable the chain, power the detector |
| det_p, det_n | output | analog | detector reading, differential |
| vdd | supply | 1.14 to 1.26 V | input stage and detector (through the on-die filter to `vdd_quiet`), driver, last stage, gate bias; 1 nH lead |
| vss | ground | | input stage, its 50 ohm termination and the detector; two bond wires of its own, 0.5 nH |
| vdrain | supply | 0.8 to 0.9 V, 0.5 to 0.9 V in test | drain supply through L_feed |
| pgnd | ground | | switch, shunt capacitor, driver, last stage, gate bias, output capacitors and vdrain decoupling; 0.2 nH downbonds, never joined to vss on die |

## Benches

The benches are plain ngspice decks in `benches/`. Each one places the die in `benches/pa_fixture.spice`, which holds the 50 ohm source with its pad, 1 nH and 0.1 ohm supply leads, the 0.2 nH pgnd return, the 0.5 nH vss return (two bond wires), the load and two real inverters on each enable. The source gives 0 dBm unless `drive_dbm` says otherwise, and the load is 50 ohm, or a series R-L or R-C at the carrier for a given `vswr` and reflection phase `load_deg`.

| Bench | Prints |
|---|---|
| `pa_tran` | output power delivered to the load, drain and overall efficiency, drain-source and gate-drain peaks, gate-source extremes and peak, supply powers, turn-on voltage share, second harmonic, largest lv supply and drain-source voltages; takes `drive_dbm`, `vswr` and `load_deg`, and `enable_ns`, at which pa_en rises while the carrier runs in place of being high from the start |
| `det_acc` | detector error after the one-point trim, the stepped run's temperature, each step's settling slope |
| `startup` | time from the `pa_en` edge to within 1 dB of the settled output, the burst's drain-source peak, the drain current while disabled |
| `no_drive` | supply currents and gate level with `pa_en` high and no carrier |
| `carrier_stop` | the carrier stopped at a zero crossing after 120 cycles or faded out over `fade_ns` with `pa_en` high: the switch's drain-source and gate-drain peaks from the stop on, and the time until its gate rests within 0.1 V of pgnd; takes `drive_dbm` |
| `input_loop` | phase margins of the self-bias loops of both stages of `pa_input` |
| `switch_char` | the switch at the gate levels of the whole circuit: r_on, saturation current, peak channel current, shunt capacitance (no row) |
| `model_cmp` | command bench: fits the Verilog-A model to the extracted switch and the gate waveform of the whole circuit, then the output power of the model and of the transistors at 0.8 V and their difference ([doc/model.md](doc/model.md)) |
| `ctrl_cosim` | `pa_ctrl` in Icarus through d_cosim driving the whole circuit: time from the reading settling to `det_ready` |
| `pa_tran_hp` | high-power mode: output power, efficiencies and supply powers as `pa_tran`, the drain-source, gate-drain and gate-source peaks of each stacked device, the drain against pgnd, the largest lv voltage with the doubler's terminals, the cascode bias's and the upper gate's extremes |
| `det_acc_hp` | high-power mode: detector error over the steps 0.8 to 1.6 V after the trim at 1.4 V |
| `startup_hp` | high-power mode: start-up time, the stack's peaks over the burst, the drain current and the upper gate while disabled |
| `no_drive_hp` | high-power mode: supply currents with `pa_en` high and no carrier |
| `carrier_stop_hp` | high-power mode: `carrier_stop` with the stack's peaks of each device |

## Repository

| Folder | Holds |
|---|---|
| `circuits/` | one subcircuit a block, and the two tops `pa_top.spice` and `pa_top_hp.spice` |
| `layout/` | one Magic script a drawn block, the finger merge of the extracted netlists, the rails' calculation and the picture script |
| `rtl/` | the enable sequencer `pa_ctrl.sv` |
| `models/` | the Q 15 inductor model, the Verilog-A model of the PA and its top level |
| `benches/` | ngspice decks and the test fixture |
| `becsynth/` | sizing script, tester procedure, detector laws of both modes, waveform measurements and the mismatch and detector records |
| `signoff/` | the sign-off configurations, the locked limits and `pending` |
| `tests/` | pytest cases, own inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review table, datasheet, design run, failure notes, layout notes and pictures |
