# becsynth datasheet

becsynth is a single-ended class-E power amplifier for 1.95 GHz on IHP SG13G2, with an on-die power detector. From a 0.8 V drain supply it delivers about 10.8 dBm into 50 ohm at the typical corner with a drain efficiency of about 56 %. A self-biased input stage with a second self-biased gain stage takes -6 to +3 dBm from a 50 ohm source, a tapered inverter chain drives the gate of a 2.8 mm sg13_hv NMOS switch through a coupling capacitor and a clamp, and a series-tuned network with an L match feeds the load. The match's shunt capacitor is the capacitor of a series trap that shorts the output at the second harmonic. The detector rectifies a divided copy of the output and gives a differential DC reading that a production tester reads in test mode after a one-point gain trim.

The feed, series and trap inductors are on die. The kit has no inductor model, so every figure here uses the project's lumped model of Q 15 at 1.95 GHz (`models/ind_q15.spice`) for them, and the inductors are not drawn.

## Block diagram

```
             vdd (1.2 V)                                               vdrain (0.8-0.9 V)
                |                                                            |   49 pF to pgnd
                |                                                         L_feed 2.14 nH (Q 15)
 rf_in -> [pa_input] -> [pa_driver] -> [pa_drvlast] -> [pa_gate] --gate--> [pa_switch] --drain-- C_s --- L_s 6.4 nH (Q 15) --+-- rf_out -> 50 ohm
      two stages (vss)      (pgnd)         (pgnd)     29 pF, clamp|       2.8 mm hv NMOS + MIM     pa_outcaps                 |
             ^ pa_en                                   pull-down  |             |                                     trap: 0.707 pF + 2.36 nH (3.9 GHz)
                                                                  +------- pgnd +---- L_gnd 0.2 nH to board ground
 rf_out --[det_peak: divider, bias, hold]--[det_pair: rectifier + replica]--[det_buf: follower pair]--> det_p, det_n   (det_en)
```

The die has two grounds that are never joined on die. The switch, the shunt capacitor, the driver, the last stage, the gate block and the output capacitors return to `pgnd`. The input stage, its 50 ohm termination and the detector return to `vss` and run from `vdd_quiet`, an RC-filtered copy of `vdd` (`pa_supply`, 10.5 ohm and 50 pF to vss).

The subcircuit is `pa_top` in `circuits/pa_top.spice`, with the ports in this order: `rf_in rf_out pa_en det_en det_p det_n vdd vss vdrain pgnd`. The enable sequencer `pa_ctrl` (`rtl/pa_ctrl.sv`, [pa_ctrl.md](pa_ctrl.md)) lies outside `pa_top` and drives `pa_en` and `det_en` for the tester.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| rf_in | input | -6 to +3 dBm available from 50 ohm, 1.95 GHz | RF drive, terminated on die by 50 ohm to vss and AC-coupled |
| rf_out | output | about 1.1 V peak into 50 ohm at 0.8 V drain supply | RF output, DC-blocked by the series capacitor |
| pa_en | input | CMOS on vdd | high enables the drive chain, low pulls the switch's gate to pgnd |
| det_en | input | CMOS on vdd | high powers the detector |
| det_p, det_n | output | analog, differential | detector reading det_p - det_n, about 0.28 to 0.54 V over 0.5 to 0.9 V drain supply at tt |
| vdd | supply | 1.14 to 1.26 V | input stage and detector (through the on-die filter), driver, last stage, gate block |
| vdrain | supply | 0.8 to 0.9 V, 0.5 to 0.9 V in test | drain supply of the switch through L_feed |
| vss | ground | | input stage, termination and detector, on two bond wires of its own |
| pgnd | ground | | switch, shunt capacitor, drive chain, gate block, output capacitors and vdrain decoupling, on the 0.2 nH downbonds |

## Operating conditions

| Quantity | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| vdd | 1.14 | 1.2 | 1.26 | V |
| vdrain, transmit | 0.8 | | 0.9 | V |
| vdrain, test mode steps | 0.5 | | 0.9 | V |
| temperature | -40 | 27 | 85 | C |
| carrier frequency | | 1.95 | | GHz |
| available input power, 50 ohm source | -6 | 0 | 3 | dBm |
| load | | 50 | | ohm |
| load mismatch, settled, any phase (the switch's ratings; see Drive range and load mismatch for the start of a burst) | | | 3:1 | VSWR |

The process corners are the sign-off's four (`tt`, `slow_cold`, `slow_hot`, `fast_cold`, defined in `signoff/pa.limits.toml`) and six crossings of best-case passives against slow devices, worst-case passives against fast devices and fast devices hot at both vdd limits ([crossings.md](crossings.md)). The figures below hold for 0 dBm available at rf_in unless a row names another drive. The drive-range and mismatch tables give the other drive levels and loads.

The carrier may stop or fade while `pa_en` is high. The drive sense in `pa_driver` then raises `hold` once a half-cycle outlasts 0.8 to 1.2 ns, and the switch's gate rests at pgnd within 2.3 ns of the carrier's end at every corner, at 0 dBm and at -6 dBm (`carrier_stop`, clean-clone `.ci/run` of commit de5959b). A stop at a zero crossing rings the drain to at most 3.31 V at -6 dBm, 3.22 V at -3 dBm, 3.20 V at 0 dBm and 3.12 V at +3 dBm, each at slow_cold and 0.9 V (the -3 and +3 dBm figures from `signoff sim signoff/pa.toml carrier_stop --at vdrain=0.9 --at fade_ns=0 --at drive_dbm=-3,3` at the four corners, netlists of commit 7ec6453). With no carrier the PA draws its idle current, as with `pa_en` high from the start.

## Absolute maximum ratings

The IP carries no rating beyond those of its devices and the specification. The table sets each limit against the largest figure simulated inside the operating conditions into 50 ohm. No supply above 1.26 V on vdd or 0.9 V on vdrain was simulated, so those are also the highest supplies for which a stress figure exists. The drive range and the 3:1 mismatch have their own tables below.

| Stress | Limit | Extracted core, worst of the four corners | Extracted core, worst of the crossings |
|---|---|---|---|
| switch drain-source peak, 0.9 V drain supply | 3.3 V for the sg13_hv NMOS with a 0.6 um channel (process specification), 3.6 V (specification) | 3.065 V at fast_cold | 3.139 V at ff_wcs_cold |
| switch gate-drain peak, 0.9 V drain supply | 3.3 V maximum gate voltage of the hv device | 2.595 V at fast_cold | 2.667 V at ff_wcs_cold |
| switch drain-source peak over a burst, enable to disable | 3.6 V (specification) | 3.114 V at fast_cold (`startup`) | |
| switch drain-source peak after the carrier stops or fades with pa_en high | 3.6 V (specification) | 3.195 V at slow_cold (`carrier_stop`) | 3.204 V at ss_bcs_cold |
| the same at -6 dBm, the carrier stopped | 3.6 V (specification) | 3.306 V at slow_cold (`carrier_stop`) | not run |
| switch gate-source high level | 1.5 V of the lv clamp device, source to bulk | 1.428 V at fast_cold and 0.8 V | 1.472 V at ff_wcs_cold |
| lv supply to ground on die (vdd - pgnd, vdd_quiet - vss) | 1.5 V of the lv card | 1.276 V at fast_cold, 0.8 V and -6 dBm | |
| lv drain-source at the inverter and follower outputs | 1.5 V of the lv card | 1.310 V at fast_cold and 0.8 V | 1.321 V at ff_wcs_cold |

With `det_en` high and 0.9 V on the drain supply, the rectifier of `det_pair` (gate and drain on node a, bulk on vss) exceeds the lv rating gate-to-bulk and drain-to-bulk: node a rests about 1 V above vss and carries part of the output swing, and reaches 1.69, 1.66, 1.57 and 1.76 V above vss at tt, slow_cold, slow_hot and fast_cold, above the kit's own 1.6 V safe-operating check at all but slow_hot (copies of the `pa_tran` decks of the clean-clone run of commit b0f9d5a with node a saved). With `det_en` low, as in transmit, the detector's devices stay within 1.5 V.

Note that the switch uses a 0.45 um channel, and the process specification states the 3.3 V drain-source figure for a 0.6 um channel. The shorter channel is kept because a 0.6 um switch of the same on-resistance needs a third more width, and its output capacitance would then take most of the shunt capacitance.

The corner column comes from `pa_tran` (figures `vds_peak`, `vgd_peak`, `vgs_max`, `vdd_vss_max` and `lv_vds_max`), `startup` and `carrier_stop` in the clean-clone `.ci/run` of commit de5959b, the largest over its runs into 50 ohm at 0 and -6 dBm. The crossing column comes from the `pa_tran` runs at 0 and -6 dBm and the `carrier_stop` runs of [crossings.md](crossings.md) on the extracted core of commit 7ec6453.

## Electrical characteristics

The extracted core is the whole circuit with the seven drawn blocks (`pa_input`, `pa_driver`, `pa_drvlast`, `pa_gate`, `pa_switch`, `pa_outcaps`, `det_pair`) taken from their extracted layouts, with the fingers merged into the schematic's devices (`build/reduced/`, written by `make extract`), and `pa_supply`, `det_peak` and `det_buf` from their schematics. Every bench places the die on the test board of `benches/pa_fixture.spice`. The summary line of `signoff sim` names the blocks that ran from their schematics, and each run's `cells.spice` shows the netlist of every block.

The figures come from the clean-clone `.ci/run` of commit de5959b, which ended SIGNOFF PASS for every configuration. The figures hold for 0 dBm of available drive into 50 ohm unless the condition names another.

| Row | Condition | Limit | tt | slow_cold | slow_hot | fast_cold | Netlist | Run |
|---|---|---|---|---|---|---|---|---|
| function_typ | 0.8 V | at least 9 dBm | 10.77 |  |  |  | extracted | `pa_tran` |
| pout | 0.8 V | at least 9 dBm | 10.77 | 10.66 | 9.99 | 11.15 | extracted | `pa_tran` |
| pout_low_drive | 0.8 V, -6 dBm | at least 9 dBm | 10.76 | 10.65 | 9.97 | 11.15 | extracted | `pa_tran` |
| drain_efficiency | worst of 0.8 and 0.9 V | at least 35 % | 55.6 | 53.0 | 48.3 | 59.8 | extracted | `pa_tran` |
| vds_peak | 0.9 V | at most 3.6 V | 2.95 | 2.92 | 2.72 | 3.07 | extracted | `pa_tran` |
| zvs | worst of 0.8 and 0.9 V | at most 20 % | 5.4 | 2.9 | 6.9 | 6.4 | extracted | `pa_tran` |
| supply_power | 0.9 V, detector on | at most 60 mW | 51.7 |  |  |  | extracted | `pa_tran` |
| detector_error | worst of 10 samples | at most 1.5 dB | 0.061 | 0.175 | 0.108 | 0.179 | extracted | `det_acc` |
| startup | enable edge to within 1 dB | at most 200 ns | 13.3 | 22.1 | 19.0 | 8.7 | extracted | `startup` |
| input_stability | phase margin | at least 45 deg | 110.2 | 94.5 | 104.6 | 113.7 | extracted | `input_loop` |
| gain_stage_stability | phase margin | at least 45 deg | 107.9 | 111.2 | 112.8 | 108.2 | extracted | `input_loop` |
| burst_vds_peak | 0.9 V | at most 3.6 V | 2.95 | 2.92 | 2.72 | 3.11 | extracted | `startup` |
| carrier_stop_vds_peak | 0.9 V, pa_en high, carrier stopped or faded over 20 ns, worst | at most 3.6 V | 3.02 | 3.20 | 2.84 | 3.10 | extracted | `carrier_stop` |
| carrier_stop_gate_rest | the same runs, worst | at most 3 ns | 1.55 | 2.13 | 2.12 | 1.17 | extracted | `carrier_stop` |
| carrier_stop_vds_peak_low_drive | 0.9 V, pa_en high, -6 dBm, carrier stopped | at most 3.6 V | 3.05 | 3.31 | 2.89 | 3.12 | extracted | `carrier_stop` |
| disabled_drain_current | pa_en low | at most 10 uA | 1.31 | 1.43 | 0.47 | 2.00 | extracted | `startup` |
| idle_drain_current | pa_en high, no carrier | at most 100 uA | 0.27 | 0.03 | 0.07 | 0.84 | extracted | `no_drive` |
| lv_supply_stress | 0.9 V | at most 1.5 V | 1.212 | 1.151 | 1.150 | 1.275 | extracted | `pa_tran` |
| lv_drain_source_stress | 0.9 V | at most 1.5 V | 1.268 | 1.268 | 1.245 | 1.309 | extracted | `pa_tran` |
| gate_high_level | 0.9 V | at most 1.5 V | 1.420 | 1.405 | 1.391 | 1.426 | extracted | `pa_tran` |
| drain_efficiency_typ (stretch) | worst of 0.8 and 0.9 V | at least 55 % | 55.6 |  |  |  | extracted | `pa_tran`, met |
| second_harmonic (stretch) | 0.9 V | below -30 dBc | -41.9 | -32.0 | -32.5 | -33.0 | extracted | `pa_tran`, met |
| model_pout | 0.8 V | at most 0.7 dB | 0.217 | 0.296 | 0.339 | 0.200 | model against extracted | `model_cmp`, [model.md](model.md) |
| model_enable_edge | 0.8 V, pa_en rising at 10 ns | at most 0.1 dB | 0.043 | 0.042 | 0.050 | 0.037 | model | `model_cmp`, [model.md](model.md) |
| driven_switch_ron | gate at the driven high plateau | at most 2.4 ohm | 1.31 | 1.27 | 2.03 | 0.85 | extracted | `model_cmp` |
| ready_after_settling | pa_ctrl in d_cosim | at least 0 ns | 166.6 | 156.8 | 155.3 | 175.8 | extracted, RTL in Icarus | `ctrl_cosim`, [pa_ctrl.md](pa_ctrl.md) |
| logic_bench, logic_reset | | 0 failed checks, 0 unknown outputs | 0, 0 | | | | RTL in Icarus | `logic_sim` |
| flow_violations and slacks | slow and fast Liberty corners | 0 violations, slacks at least 0 ns | 0, setup 15.04 and 15.49 ns, hold 0.297 and 0.129 ns | | | | routed layout | `logic_flow`, [flow.md](flow.md) |

| Crossing row | Condition | Limit | Figure | Netlist | Run |
|---|---|---|---|---|---|
| pout_passive_crossing | ss_bcs_hot, 0.8 V | at least 9 dBm | 9.92 | extracted | `pa_tran` in `signoff/pa_crossings.toml` |
| pout_low_drive_crossing | ss_bcs_cold and ss_bcs_hot, 0.8 V, -6 dBm | at least 9 dBm | 10.56 and 9.91 | extracted | the same |
| pout_enable_low_drive_crossing, drain_efficiency_enable_low_drive_crossing | ss_bcs_cold, 0.8 V, -6 dBm, pa_en raised at four phases of the carrier | at least 9 dBm, 35 % | 10.56 dBm and 56.4 % at each phase | extracted | the same |
| idle_drain_current_fast_hot | 10 samples at ff_hot_low, ff_hot_high and ff_wcs_hot | at most 100 uA | 2.14 uA at most | extracted | `no_drive` in `signoff/pa_crossings.toml` |

### Schematic figures for comparison

These come from the schematic, before the blocks were drawn and before the second-harmonic trap: the clean-clone `.ci/run` on commit bbe1c07 and the schematic tables of [crossings.md](crossings.md). Over the corners and crossings where both exist, and before the trap, the drawn blocks moved the output power by at most 0.15 dB, the drain efficiency by 1.2 points, the drain peak by 0.11 V and the turn-on share by 2.1 points.

| Row | tt | slow_cold | slow_hot | fast_cold | Run |
|---|---|---|---|---|---|
| detector_error (dB) | 0.091 | 0.156 | 0.206 | 0.229 | `det_acc`, 10 samples |
| startup (ns) | 36.9 | 72.3 | 59.5 | 25.6 | `startup` |
| input_stability (deg) | 90.2 | 74.9 | 83.8 | 96.0 | `input_loop` |
| burst_vds_peak (V) | 3.00 | 2.90 | 2.69 | 3.18 | `startup` |
| disabled_drain_current (uA) | 1.43 | 1.69 | 0.59 | 2.40 | `startup` |
| idle_drain_current (uA) | 0.27 | 0.03 | 0.07 | 0.84 | `no_drive` |
| lv_supply_stress (V) | 1.216 | 1.153 | 1.152 | 1.279 | `pa_tran` |
| lv_drain_source_stress (V) | 1.294 | 1.286 | 1.256 | 1.338 | `pa_tran` |
| second_harmonic (dBc) | -17.0 | -17.8 | -18.1 | -16.1 | `pa_tran` |
| idle_drain_current_fast_hot (uA) | 2.13 to 2.14 over ff_hot_low, ff_hot_high and ff_wcs_hot | | | | `no_drive`, `signoff/pa_crossings.toml` |

### Typical figures

The table gives every figure that `pa_tran` prints at tt on the extracted core, from the 0.8 V and 0.9 V points of the sweep command under Typical curves, run on commit b0f9d5a, before the input stage's class-AB bias; the rows above, from the clean-clone run of commit de5959b, which agree with those of commit 7ec6453 to the digits shown, moved by at most 0.03 dB, 0.2 points of efficiency and 3 mV of peak against that run's, and this table was not run again.

| Figure | 0.8 V | 0.9 V | Unit |
|---|---|---|---|
| output power into 50 ohm | 10.77 | 11.80 | dBm |
| drain efficiency | 56.1 | 55.5 | % |
| power-added efficiency | 26.2 | 29.5 | % |
| total supply power, detector on | 45.5 | 51.3 | mW |
| vdd share | 24.2 | 24.1 | mW |
| vdrain share | 21.3 | 27.3 | mW |
| switch drain-source peak | 2.61 | 2.95 | V |
| switch gate-drain peak | 2.14 | 2.47 | V |
| gate-source levels | 0.361 to 1.421 | 0.357 to 1.421 | V |
| drain-source voltage at turn-on, share of peak | 5.6 | 4.8 | % |
| second harmonic | -42.1 | -41.8 | dBc |

The second-harmonic trap at rf_out holds the second harmonic near -42 dBc at tt; at the other corners the MIM's corner moves the notch and leaves about -32 dBc ([failures/second_harmonic.md](failures/second_harmonic.md)). The vdd share stays near 24 mW at every drain supply, so the power-added efficiency falls at the lower test steps.

### Drawn blocks

| Block | Area | Own row | Limit | tt | slow_hot | fast_cold | Note |
|---|---|---|---|---|---|---|---|
| `pa_input` | 109.6 x 34.8 um | input reflection at 1.95 GHz | at most -10 dB | -34.9 | -25.6 | -24.1 | [layout_pa_input.md](layout_pa_input.md) |
| `pa_driver` | 70.5 x 28.9 um | slower output edge into the last stage | at most 150 ps | 70.2 | 90.2 | 53.7 | [layout_pa_driver.md](layout_pa_driver.md) |
| `pa_drvlast` | 282 x 99 um | slower output edge into the gate's load | at most 150 ps | 85.5 | 113.1 | 61.8 | [layout_pa_drvlast.md](layout_pa_drvlast.md) |
| `pa_gate` | 180.4 x 142.4 um | gate's high level with the last stage driving | at most 1.5 V | 1.321 | 1.267 | 1.342 | [layout_pa_gate.md](layout_pa_gate.md) |
| `pa_switch` | 180 x 82 um | on-resistance at a 1.266 V gate | at most 2.4 ohm | 1.535 | 2.184 | 1.016 | [layout_pa_switch.md](layout_pa_switch.md) |
| `pa_outcaps` | 182.4 x 64.5 um | series arm's capacitance at 1.95 GHz | 1.70 to 2.18 pF | 1.953 | 2.147 | 1.758 | [layout_pa_outcaps.md](layout_pa_outcaps.md) |
| `det_pair` | 28 x 11 um | pair offset, largest of 10 samples | at most 5 mV | 1.109 | 1.080 | 1.140 | [layout_det_pair.md](layout_det_pair.md) |

Each comes from `signoff run signoff/BLOCK.toml` on the extracted layout in the clean-clone `.ci/run` of commit de5959b, which also ran DRC and LVS on each block (0 errors, match).

## Drive range and load mismatch

The PA keeps its output power from -6 dBm of available drive, with `pa_en` high from the start or raised while the carrier runs, and its switch stays inside its ratings at +3 dBm. Each figure is `pa_tran` on the extracted core, at 0.8 V drain supply for the output power and 0.9 V for the stresses. With `pa_en` raised at four phases of a -6 dBm carrier, ss_bcs_cold gives 10.56 dBm and 56.4 % at each (clean-clone `.ci/run` of commit de5959b), and 10.55 dBm at -7.5 dBm (a `signoff sim` deck with the same netlists, [failures/low_drive_offset.md](failures/low_drive_offset.md)).

The devices on the first stage's input node x of `pa_input` exceed 1.5 V at +3 dBm. While `pa_en` is low, x is held at vdd and the carrier swings it beyond, so at +3 dBm the first inverter's NMOS (gate to source) and PMOS (gate to drain), the hold-up PMOS (gate to drain) and the feedback switch's NMOS (gate to source, and source to bulk) see 1.54 to 1.63 V at tt, slow_cold and fast_cold, and at fast_cold up to 1.53 V at 0 dBm. Just after the enable edge the first inverter and the feedback switch still see up to 1.54 V at +3 dBm at tt and fast_cold (copies of the `startup` deck of the clean-clone run of commit b0f9d5a with the input stage's nodes saved). Those runs came before the first inverter's PMOS gate left x for pb, which rests a quarter of x's level lower and follows x through a 0.6 pF MIM; those startup copies were not run again since. A `pa_tran` deck at fast_cold, 0.9 V and +3 dBm with `pa_en` low throughout (`--at enable_ns=200`, netlists of commit 7ec6453, the input stage's nodes saved) gives x up to 1.559 V above vss, in line with the figures above, while the PMOS's gate pb reaches 1.232 V above first and 0.696 V below vdd_quiet, inside 1.5 V; the switch's gate stays at pgnd.

| Drive | Corner | Output power (dBm) | Drain-source peak (V) | lv drain-source (V) | Run |
|---|---|---|---|---|---|
| -6 dBm | tt | 10.76 | | | clean-clone `.ci/run`, commit de5959b |
| -6 dBm | slow_cold | 10.65 | | | the same |
| -6 dBm | slow_hot | 9.97 | | | the same |
| -6 dBm | fast_cold | 11.15 | | | the same |
| -6 dBm | ss_bcs_cold | 10.56 | | | `signoff/pa_crossings.toml` in the same run |
| -6 dBm | ss_bcs_hot | 9.91 | | | the same |
| +3 dBm | tt | 11.82 at 0.9 V | 2.947 | 1.270 | `signoff sim signoff/pa.toml pa_tran --at vdrain=0.9 --at drive_dbm=3 --at vswr=1 --at load_deg=0` at each corner, netlists of commit 7ec6453 |
| +3 dBm | slow_cold | 11.71 at 0.9 V | 2.924 | 1.268 | the same |
| +3 dBm | slow_hot | 10.99 at 0.9 V | 2.724 | 1.246 | the same |
| +3 dBm | fast_cold | | 3.067 | 1.312 | clean-clone `.ci/run`, commit de5959b |

Into a 3:1 mismatch at eight reflection phases and every corner, at 0.9 V and 0 dBm, no settled figure exceeds a rating (`make mismatch` on the netlists of commit 7ec6453, [mismatch.md](mismatch.md)).

| Stress into 3:1 | Rating | Worst figure | Where |
|---|---|---|---|
| switch drain-source peak | 4.5 V | 3.652 V | fast_cold, 180 deg |
| switch gate-drain peak | 3.3 V | 3.148 V | fast_cold, 180 deg |
| gate's high level, the lv clamp's source to bulk | 1.5 V | 1.453 V | slow_cold, 180 deg |
| lv supplies and inverter outputs | 1.5 V | 1.343 V | fast_cold, 90 deg |

These are settled figures. From the enable edge into 3:1 at 0.9 V and fast_cold, the switch's gate-drain peaks at 3.45, 3.60 and 3.50 V at 90, 135 and 180 deg, and within 0.02 V of that at +3 dBm, 7 to 11 ns after the edge, over the 3.3 V rating. The drain already swings near its full peak there while the gate's low level is still near pgnd (copies of the `startup` deck of the clean-clone run of commit b0f9d5a into 3:1).

## Typical curves

`doc/plots.py` draws the curves from the folders of `signoff sim` runs. You make them from the project's root after `make layout extract`:

```
signoff sim signoff/pa.toml pa_tran --corner tt --at vdrain=0.8 --at drive_dbm=0 --at vswr=1 --at load_deg=0 --out build/ds_tran
signoff sim signoff/pa.toml det_acc --corner tt --samples 0 --out build/ds_det
signoff sim signoff/pa.toml pa_tran --corner tt --at vdrain=0.5,0.6,0.7,0.8,0.9 --at drive_dbm=0 --at vswr=1 --at load_deg=0 --out build/ds_sweep
python3 doc/plots.py --tran build/ds_tran --detector build/ds_det --sweep build/ds_sweep
```

The sweep's `signoff sim` exits non-zero, because the pout rows miss at the 0.5 V and 0.6 V test steps, and its run folders are complete all the same. The script stops with a message naming the file when a run folder, data file or figure is missing or cannot be read.

### Switch drain and gate

![Switch drain and gate waveforms](plot_waveforms.png)

The last three carrier cycles of `pa_tran` at tt and 0.8 V drain supply, extracted core, both referred to pgnd. The gate swings between 0.36 V and 1.42 V, its levels set by the restorer and the clamp in `pa_gate`. The drain rises while the switch is off, peaks at 2.61 V and comes back to about 0.15 V, 5.6 % of its peak, as the gate turns on again.

### Detector reading against output power

![Detector reading against output power](plot_detector.png)

One `det_acc` run at tt without mismatch, extracted core, commit b0f9d5a, before the input stage's class-AB bias (not run again). The points are the five drain supply steps and the trim run at 27 C, 1.2 V and 0.8 V. The dashed line is the detector law of `becsynth/detector_law.csv`, which `python3 -m becsynth.detlaw` made from a run of the same bench at tt with the second-harmonic trap, before the drive path was mended and drawn. The trim takes up the difference in gain, and the largest error after it is 0.040 dB here (`err_db` of this run, read by `python3 -m becsynth.tester`); the errors at the other corners, with mismatch, are in the table of electrical characteristics.

| vdrain (V) | Output power (dBm) | Reading (mV) | Error after trim (dB) |
|---|---|---|---|
| 0.5 | 6.65 | 251.8 | +0.049 |
| 0.6 | 8.24 | 305.6 | +0.033 |
| 0.7 | 9.59 | 360.5 | +0.019 |
| 0.8 | 10.76 | 416.2 | +0.008 |
| 0.9 | 11.79 | 472.3 | -0.002 |

### Output power and efficiency against drain supply

![Output power and drain efficiency against drain supply](plot_supply_sweep.png)

Five `pa_tran` runs at tt on the extracted core, from the sweep command above, commit b0f9d5a, before the input stage's class-AB bias (not run again).

| vdrain (V) | Output power (dBm) | Drain efficiency (%) | Total supply power (mW) |
|---|---|---|---|
| 0.5 | 6.65 | 59.0 | 32.4 |
| 0.6 | 8.25 | 57.7 | 36.0 |
| 0.7 | 9.60 | 56.8 | 40.4 |
| 0.8 | 10.77 | 56.1 | 45.5 |
| 0.9 | 11.80 | 55.5 | 51.3 |

The output power rises by 5.1 dB from 0.5 V to 0.9 V, close to 20 log of the supply ratio, and the drain efficiency falls from 59.0 % to 55.5 %.

### Layouts

The pictures are drawn by `make layout-png` from the GDS of `make layout`.

![pa_switch layout](layout_pa_switch.png)

![pa_drvlast layout](layout_pa_drvlast.png)

![det_pair layout](layout_det_pair.png)

![pa_input layout](layout_pa_input.png)

![pa_driver layout](layout_pa_driver.png)

![pa_gate layout](layout_pa_gate.png)

![pa_outcaps layout](layout_pa_outcaps.png)

## High-power mode

This datasheet covers the base mode, `pa_top`. The high-power mode, `pa_top_hp`, has the same pins and runs from a 1.4 to 1.6 V drain supply (0.8 to 1.6 V in test mode, trim at 1.4 V and 27 C with its own detector law). On the schematic of its own blocks it delivers 15.07 dBm at slow_hot and 15.87 dBm at tt at 1.5 V, with at least 42.4 % drain efficiency at 1.4 and 1.6 V and 32.4 % overall efficiency at tt, and every hv device stays at or under 3.02 V into 50 ohm, the start-up burst included, and 3.30 V into 3:1 at 1.6 V (clean-clone `.ci/run` of commit 337e9df and `make hp-records`). Its design and figures are in [hp_mode.md](hp_mode.md); none of its own blocks is drawn yet, so no figure of it is an extracted one.

## Test mode

In test mode the tester reads the detector at five drain supplies after trimming its gain at one point. The trim is taken once at 27 C, 1.2 V on vdd and 0.8 V on vdrain, and it scales the detector law of `becsynth/detector_law.csv`, which gives output power against the reading. The law is interpolated in amplitude (the square root of power), which is nearly linear in the reading and extrapolates past its ends.

1. Raise `test_en` and `tx_en` of `pa_ctrl`, with 0 dBm at rf_in. `pa_ctrl` raises `det_en` and `pa_en` three clock edges later and `det_ready` 200 ns after both are high (9 settle cycles at 50 MHz).
2. At 27 C, 1.2 V and 0.8 V, wait for `det_ready`, then read `det_p - det_n` and measure the output power into the 50 ohm load. The gain is the measured power over the law's power at that reading.
3. At the device's test temperature, for each drain supply of 0.5, 0.6, 0.7, 0.8 and 0.9 V, pulse `supply_step` for at least one clock period, step vdrain no sooner than 60 ns after the pulse rises, wait for `det_ready`, then read the detector and measure the output power.
4. The estimate at each step is the gain times the law's power at the reading. The part passes when the largest absolute error of the estimates is at most 1.5 dB.

`python3 -m becsynth.tester STEPS TRIM [--law CSV]` runs steps 2 to 4 on the tester's records and prints each step's error and `err_db`, the largest absolute one. It refuses a record with a missing, repeated or extra step, a trim point off 0.8 V, or a power that is not positive.

| Record | File | Lines |
|---|---|---|
| stepped run | `det_steps.txt` | `temperature T`, then one `step VDRAIN READING POWER SLOPE` a step |
| trim run | `det_trim.txt` | `temperature T`, `vdd V`, `trim VDRAIN READING POWER` |

Readings are in volts, powers in watts, temperatures in C and the settling slope in mV/ns. The `det_acc` bench writes both files and the row detector_error judges the same procedure on 10 mismatch samples at each corner.

After a supply step the reading needs about 8 ns at slow_hot to come within 0.5 mV (schematic, `det_acc` at slow_hot, the reason for its 15 ns steps). After the enable edge it comes within 0.1 dB of its final value in 24.6 to 56.9 ns over the corners, slowest at slow_cold (`ctrl_cosim`, extracted core, clean-clone `.ci/run` of commit f4bb226), so `det_ready` leaves at least 143.0 ns of margin.

## Board

Every figure above comes from the die on the test board of `benches/pa_fixture.spice`. The board's supplies are ideal sources at the far end of each lead, and the board carries no decoupling of its own.

| Part | Value | Between |
|---|---|---|
| RF source | 0 dBm available, 50 ohm | rf_in and board ground |
| input pad | 150 fF | rf_in and board ground |
| vdd lead | 1 nH and 0.1 ohm | board supply and vdd |
| vdrain lead | 1 nH and 0.1 ohm | board supply and vdrain |
| pgnd downbonds | 0.2 nH, Q 15 | pgnd and board ground |
| vss bond wires | two, 0.5 nH together, Q 15 | vss and board ground |
| load | 50 ohm | rf_out and board ground |
| output pad | 150 fF | rf_out and board ground |
| detector pads and tester input | 1 pF each | det_p, det_n and board ground |
| enable buffers | two lv inverters on the board's vdd (2 um NMOS, 4 um PMOS) | the tester's enables and pa_en, det_en |

The 0.2 nH pgnd return is part of the class-E network, since the switch and the shunt capacitor share it, and the load network was sized with it. A package or board with a different return inductance shifts the turn-on voltage and must be simulated again. `vss` must not be joined to `pgnd` on die, because pgnd carries the carrier currents of the switch, the drive chain and the match capacitor, which would then share the vss bond wires and move the input stage's reference.

The die carries its own decoupling, all of it lv NMOS in inversion.

| Supply | On-die decoupling | Resonance with its lead |
|---|---|---|
| vdrain to pgnd | about 49 pF (`pa_outcaps`) | near 650 MHz with the lead and the pgnd return |
| vdd to pgnd | about 125 pF (`pa_drvlast`) | near 450 MHz |
| vdd_quiet to vss | 50 pF behind 10.5 ohm of rsil (`pa_supply`) | filter corner near 300 MHz |

| On-die inductor | Value | Model |
|---|---|---|
| L_feed, vdrain to the drain | 2.14 nH | Q 15 at 1.95 GHz, series resistance kept at DC |
| L_s, series arm to rf_out | 6.4 nH | Q 15 at 1.95 GHz |
| L_t, second-harmonic trap, from the 0.707 pF MIM to pgnd | 2.36 nH | Q 15 at 1.95 GHz |

The DC resistance of L_feed (about 1.75 ohm in the model) drops part of the drain supply, and the figures count it. An inductor drawn with a lower Q than 15 costs output power and efficiency that these figures do not show.
