# Crossings

The crossings are the corners that the specification's ranges allow beyond the four corners of the sign-off: best-case passives against slow transistors and worst-case passives against fast ones, at both ends of the temperature range, and fast transistors at 85 C at both vdd limits. Slow and cold (ss, 1.14 V, -40 C) is the sign-off's own `slow_cold` corner. The kit moves rhigh by 25 %, rppd by 10 % and the MIM by 10 % between its corners, independently of the MOS corner.

## Carrier stopped with pa_en high

`carrier_stop` at 0.9 V and `carrier_stop_hp` at 1.6 V ran once at the six crossings with the commands of `make stop-crossings`, the crossings side by side, on the netlists of commit 7ec6453 (`signoff sim signoff/crossings/hp.toml carrier_stop --corner CROSSING --at vdrain=0.9 --at fade_ns=0,20`, and the same with `carrier_stop_hp` and `--at vdrain=1.6`). The drawn blocks are extracted, and the high-power mode's own blocks are schematics. The carrier stops at a zero crossing after 120 cycles (fade 0) or falls linearly to nothing over 20 ns, and the peaks are read from the stop to 25 ns after the carrier's end. The rest time runs from the carrier's end until the switch's gate stays within 0.1 V of pgnd, and reads 0 when the gate rests before the fade is over.

| Crossing | Drain-source peak, stop (V) | Gate-drain peak, stop (V) | Rest, stop (ns) | Drain-source peak, fade (V) | Gate-drain peak, fade (V) | Rest, fade (ns) |
|---|---|---|---|---|---|---|
| ss_bcs_hot | 2.823 | 2.371 | 1.76 | 2.650 | 2.201 | 0.00 |
| ss_bcs_cold | 3.204 | 2.738 | 1.77 | 2.833 | 2.374 | 0.00 |
| ff_wcs_cold | 3.169 | 2.698 | 1.32 | 3.147 | 2.669 | 0.07 |
| ff_wcs_hot | 2.972 | 2.507 | 1.39 | 2.953 | 2.483 | 0.00 |
| ff_hot_low | 2.881 | 2.442 | 1.31 | 2.828 | 2.390 | 0.00 |
| ff_hot_high | 2.913 | 2.447 | 1.23 | 2.889 | 2.421 | 0.00 |

| Crossing, high-power mode | Drain-source peak of either device, stop (V) | Gate peak of either device, stop (V) | Rest, stop (ns) | Drain-source peak of either device, fade (V) | Gate peak of either device, fade (V) | Rest, fade (ns) |
|---|---|---|---|---|---|---|
| ss_bcs_hot | 2.199 | 2.054 | 1.77 | 2.253 | 1.851 | 0.00 |
| ss_bcs_cold | 2.501 | 2.813 | 1.78 | 2.405 | 2.149 | 0.00 |
| ff_wcs_cold | 2.719 | 2.292 | 1.36 | 2.745 | 2.314 | 0.20 |
| ff_wcs_hot | 2.581 | 2.163 | 1.43 | 2.637 | 2.216 | 0.01 |
| ff_hot_low | 2.574 | 2.186 | 1.32 | 2.576 | 2.185 | 0.00 |
| ff_hot_high | 2.726 | 2.309 | 1.19 | 2.743 | 2.326 | 0.00 |

Every figure holds the limits of the four corners' rows (3.6 V at the switch of `pa_top`, 3.3 V at each device of the stack, 3 ns to rest). The highest are 3.204 V at the switch (the stop at ss_bcs_cold) and 2.813 V from gate to drain or source in the stack (the same stop).

## High-power mode

`make hp-crossings` ran `pa_tran_hp` and `no_drive_hp` once at the six crossings, on commit 337e9df with the documents of this page uncommitted, at 1.4, 1.5 and 1.6 V drain supply (`signoff sim signoff/crossings/hp.toml pa_tran_hp no_drive_hp --corner CROSSING --at vdrain=1.4,1.5,1.6`). The mode's own blocks are schematics and the drawn shared blocks are extracted. Each cell gives the figures at 1.4, 1.5 and 1.6 V; the stress columns are the largest of the three.

| Crossing | Output power (dBm) | Drain efficiency (%) | Drain-source peak of either device (V) | Gate peak of either device (V) | lv devices (V) | Lowest bias (V) | Idle drain current (uA) |
|---|---|---|---|---|---|---|---|
| ss_bcs_hot | 14.08, 14.67, 15.22 | 46.0, 46.6, 46.9 | 2.397 | 2.001 | 1.207 | 1.828 | 0.27 |
| ss_bcs_cold | 14.88, 15.50, 16.08 | 50.9, 51.5, 51.9 | 2.567 | 2.158 | 1.240 | 1.819 | 0.003 |
| ff_wcs_cold | 15.94, 16.60, 17.22 | 43.8, 46.0, 47.7 | 2.946 | 2.537 | 1.315 | 2.081 | 0.07 |
| ff_wcs_hot | 15.34, 16.01, 16.62 | 40.4, 42.5, 44.2 | 2.794 | 2.392 | 1.304 | 2.077 | 1.40 |
| ff_hot_low | 14.76, 15.40, 15.98 | 43.3, 45.0, 46.3 | 2.660 | 2.283 | 1.186 | 1.840 | 0.93 |
| ff_hot_high | 14.91, 15.58, 16.20 | 39.0 (miss), 41.4, 43.4 | 2.852 | 2.449 | 1.304 | 2.039 | 1.51 |

The output power at 1.5 V holds at least 14.67 dBm (ss_bcs_hot) against the 14.5 dBm of hp_pout, every stress figure stays inside its rating, and the lowest bias is 1.819 V against hp_cascode_bias's 1.8 V. One figure misses: the drain efficiency at ff_hot_high and 1.4 V is 39.0 % against the 40 % of hp_drain_efficiency. Fast devices at 85 C with the high vdd are the worst case for it, and ff_wcs_hot reads 40.4 % there, so the efficiency of the mode's fast and hot corners has little margin at the bottom of its supply range. It was not mended and stands in `signoff/pending` (hp_drain_efficiency_ff_hot_high) and in [failures/hp_crossing_efficiency.md](failures/hp_crossing_efficiency.md).

## Drive path with the class-AB input stage, at -6 and 0 dBm

With the drive sense in `pa_driver`, the offsets of `pa_input` and its first inverter in class AB, `pa_tran` was run at every crossing on the extracted core of commit 7ec6453 at 0.8 V and 0.9 V and at 0 and -6 dBm of available drive (`signoff sim signoff/crossings/passives.toml pa_tran --corner CROSSING --at vdrain=0.8,0.9 --at drive_dbm=0,-6 --at vswr=1 --at load_deg=0` for the four passive crossings, and the same with `signoff/crossings/fast_hot.toml` for ff_hot_low and ff_hot_high).

| Crossing | Drive (dBm) | Output power, 0.8 V (dBm) | Drain efficiency, 0.8 V (%) | Drain-source peak, 0.9 V (V) | Gate-drain peak, 0.9 V (V) | Gate high level, 0.9 V (V) | lv drain-source, 0.9 V (V) |
|---|---|---|---|---|---|---|---|
| ss_bcs_cold | 0 | 10.56 | 56.4 | 2.833 | 2.374 | 1.360 | 1.253 |
| ss_bcs_cold | -6 | 10.56 | 56.4 | 2.834 | 2.376 | 1.359 | 1.259 |
| ss_bcs_hot | 0 | 9.92 | 52.3 | 2.651 | 2.202 | 1.349 | 1.235 |
| ss_bcs_hot | -6 | 9.91 | 52.1 | 2.651 | 2.201 | 1.347 | 1.236 |
| ff_wcs_cold | 0 | 11.20 | 57.5 | 3.139 | 2.667 | 1.472 | 1.321 |
| ff_wcs_cold | -6 | 11.21 | 57.4 | 3.139 | 2.667 | 1.471 | 1.320 |
| ff_wcs_hot | 0 | 10.66 | 52.9 | 2.948 | 2.484 | 1.465 | 1.318 |
| ff_wcs_hot | -6 | 10.66 | 52.9 | 2.948 | 2.483 | 1.464 | 1.318 |
| ff_hot_low | 0 | 10.47 | 54.9 | 2.829 | 2.391 | 1.306 | 1.200 |
| ff_hot_low | -6 | 10.46 | 54.7 | 2.827 | 2.388 | 1.305 | 1.199 |
| ff_hot_high | 0 | 10.64 | 55.6 | 2.883 | 2.418 | 1.422 | 1.313 |
| ff_hot_high | -6 | 10.64 | 55.7 | 2.883 | 2.419 | 1.421 | 1.314 |

The least output power is 9.91 dBm at ss_bcs_hot, the highest drain-source peak 3.139 V, gate-drain peak 2.667 V and gate high level 1.472 V at ff_wcs_cold, all within their limits. Before the class-AB bias (commit b0f9d5a) the same runs gave 9.89 dBm, 3.140 V, 2.667 V and 1.472 V.

## Drive path drawn, at -6 and 0 dBm and into 3:1

With all seven blocks drawn, `pa_tran` was run at every crossing on the extracted core of commit d65454e at 0.8 V and 0.9 V and at 0 and -6 dBm of available drive (`signoff sim signoff/crossings/passives.toml pa_tran --corner CROSSING --at vdrain=0.8,0.9 --at drive_dbm=0,-6 --at vswr=1 --at load_deg=0` for the four passive crossings, and the same with `signoff/crossings/fast_hot.toml` for ff_hot_low and ff_hot_high). The stresses at 0.9 V are the larger of the two drives.

| Crossing | Drive (dBm) | Output power, 0.8 V (dBm) | Drain efficiency, 0.8 V (%) | Drain-source peak, 0.9 V (V) | Gate-drain peak, 0.9 V (V) | Gate high level, 0.9 V (V) | lv drain-source, 0.9 V (V) |
|---|---|---|---|---|---|---|---|
| ss_bcs_cold | 0 | 10.54 | 56.3 | 2.832 | 2.372 | 1.364 | 1.247 |
| ss_bcs_cold | -6 | 4.04 | 22.4 | 3.486 | 2.987 | 1.412 | 1.299 |
| ss_bcs_hot | 0 | 9.90 | 52.2 | 2.654 | 2.202 | 1.354 | 1.232 |
| ss_bcs_hot | -6 | 9.85 | 51.8 | 2.650 | 2.197 | 1.353 | 1.230 |
| ff_wcs_cold | 0 | 11.16 | 59.0 | 3.121 | 2.666 | 1.465 | 1.333 |
| ff_wcs_cold | -6 | 11.16 | 58.8 | 3.123 | 2.666 | 1.466 | 1.331 |
| ff_wcs_hot | 0 | 10.71 | 54.7 | 2.954 | 2.504 | 1.458 | 1.332 |
| ff_wcs_hot | -6 | 10.70 | 54.4 | 2.953 | 2.502 | 1.459 | 1.331 |
| ff_hot_low | 0 | 10.56 | 55.9 | 2.843 | 2.414 | 1.303 | 1.209 |
| ff_hot_low | -6 | 10.54 | 55.7 | 2.841 | 2.410 | 1.304 | 1.208 |
| ff_hot_high | 0 | 10.76 | 57.3 | 2.902 | 2.451 | 1.416 | 1.326 |
| ff_hot_high | -6 | 10.74 | 57.1 | 2.900 | 2.448 | 1.417 | 1.325 |

At ss_bcs_cold and -6 dBm the gain stage of `pa_input` skipped cycles, and the output fell to 4.04 dBm. The first inverter was widened from 36/16 um to 52/24 um and redrawn ([failures/drive_range.md](failures/drive_range.md)). On commit 69502e3 `signoff run signoff/pa_crossings.toml` gives 10.47 dBm at ss_bcs_cold and 9.88 dBm at ss_bcs_hot with -6 dBm (SIGNOFF PASS), and the row pout_low_drive_crossing holds both. The other rows of the table were not run again after the widening.

Into 3:1 at 135, 180 and 225 deg, ff_wcs_cold at 0.9 V and 0 dBm gives drain-source peaks of 3.412, 3.572 and 3.595 V, gate-drain peaks of 2.942, 3.085 and 3.107 V and gate high levels of 1.476, 1.489 and 1.488 V, under the ratings of 4.5, 3.3 and 1.5 V (the same command with `--at vswr=3 --at load_deg=135,180,225`, commit d65454e).

## With the second-harmonic trap, extracted core

The match capacitor became a second-harmonic trap (0.707 pF with 2.36 nH, [failures/second_harmonic.md](failures/second_harmonic.md)). `pa_tran` was run again at every corner and crossing on the extracted core (the drawn `pa_switch`, `pa_drvlast` and `det_pair`, the other blocks schematic), in a working copy whose netlist lines are those of commit a3decc4:

```
signoff sim signoff/pa.toml pa_tran --corner CORNER --at vdrain=0.8,0.9
signoff sim signoff/crossings/passives.toml pa_tran --corner CORNER --at vdrain=0.8,0.9
signoff sim signoff/crossings/fast_hot.toml pa_tran --corner CORNER --at vdrain=0.8,0.9
```

The fast and hot pair ran in the project's own checkout at commit f42ac44, which holds the same netlist lines.

| Corner | pout at 0.8 V | Drain efficiency, worst of 0.8 and 0.9 V | vds_peak at 0.9 V | zvs, worst | vdd_vss_max | lv_vds_max | Supply at 0.9 V | Gate levels, 0.8 and 0.9 V | pae at 0.9 V | H2 at 0.9 V |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 10.74 dBm | 55.6 % | 2.94 V | 6.7 % | 1.217 V | 1.286 V | 52.9 mW | 0.217 to 1.411 V | 28.5 % | -42.9 dBc |
| slow_cold | 10.46 dBm | 51.1 % | 2.88 V | 3.6 % | 1.154 V | 1.267 V | 49.4 mW | 0.190 to 1.383 V | 28.5 % | -32.2 dBc |
| slow_hot | 9.69 dBm | 46.4 % | 2.67 V | 8.0 % | 1.153 V | 1.244 V | 47.0 mW | 0.199 to 1.363 V | 24.7 % | -32.4 dBc |
| fast_cold | 11.22 dBm | 61.2 % | 3.07 V | 8.2 % | 1.280 V | 1.332 V | 57.6 mW | 0.216 to 1.438 V | 29.3 % | -32.0 dBc |
| ss_bcs_hot | 9.60 dBm | 49.6 % | 2.61 V | 14.0 % | 1.154 V | 1.236 V | 44.6 mW | 0.204 to 1.345 V | 25.4 % | -32.9 dBc |
| ss_bcs_cold | 10.24 dBm | 53.7 % | 2.78 V | 10.3 % | 1.155 V | 1.253 V | 46.3 mW | 0.199 to 1.361 V | 28.8 % | -32.5 dBc |
| ff_wcs_cold | 11.18 dBm | 58.1 % | 3.14 V | 3.0 % | 1.280 V | 1.336 V | 58.9 mW | 0.216 to 1.460 V | 28.4 % | -32.1 dBc |
| ff_wcs_hot | 10.76 dBm | 55.0 % | 3.00 V | 6.3 % | 1.279 V | 1.336 V | 58.6 mW | 0.217 to 1.457 V | 25.8 % | -32.4 dBc |
| ff_hot_low | 10.58 dBm | 55.9 % | 2.87 V | 11.1 % | 1.157 V | 1.216 V | 50.6 mW | 0.200 to 1.315 V | 28.6 % | -32.4 dBc |
| ff_hot_high | 10.83 dBm | 58.3 % | 2.94 V | 11.5 % | 1.280 V | 1.332 V | 57.4 mW | 0.218 to 1.436 V | 26.8 % | -32.2 dBc |

The least output power is 9.60 dBm at ss_bcs_hot (row pout_passive_crossing, limit 9 dBm), the highest drain peak 3.14 V at ff_wcs_cold, where the gate-drain peak is 2.84 V, and the worst turn-on share 14.0 % at ss_bcs_hot. The second harmonic is -42.9 dBc at tt and -32.0 to -32.9 dBc wherever the MIM is at a corner. The supply power reaches 58.9 mW at ff_wcs_cold.

The tables below are the schematic runs from before the drawn blocks and the trap.

## Schematic, before the trap

Each bench was run once on the schematic, with the circuits of commit 60a9f4a (the hv replica and the drive sense in `pa_gate`), with these commands from the project's root. The configurations are in `signoff/crossings/` and are not run by CI. The sign-off's four corners were run the same way with `signoff/pa.toml` and stand in the first rows of each table for comparison.

```
signoff sim signoff/crossings/passives.toml BENCH --corner CORNER [--at vdrain=0.8,0.9] [--samples 0]
signoff sim signoff/crossings/fast_hot.toml BENCH --corner CORNER [--at vdrain=0.8,0.9] [--samples 0]
```

| Corner | MOS, vdd, temperature, passives |
|---|---|
| ss_bcs_hot | ss, 1.14 V, 85 C, bcs |
| ss_bcs_cold | ss, 1.14 V, -40 C, bcs |
| ff_wcs_cold | ff, 1.26 V, -40 C, wcs |
| ff_wcs_hot | ff, 1.26 V, 85 C, wcs |
| ff_hot_low | ff, 1.14 V, 85 C, bcs |
| ff_hot_high | ff, 1.26 V, 85 C, bcs |

### pa_tran

| Corner | pout at 0.8 V | Drain efficiency, worst of 0.8 and 0.9 V | vds_peak at 0.9 V | zvs, worst | vdd_vss_max | lv_vds_max | Supply at 0.9 V | Gate levels, 0.8 and 0.9 V | pae at 0.9 V |
|---|---|---|---|---|---|---|---|---|---|
| tt | 10.81 dBm | 54.7 % | 3.00 V | 7.1 % | 1.216 V | 1.294 V | 54.5 mW | 0.209 to 1.424 V | 28.2 % |
| slow_cold | 10.51 dBm | 51.5 % | 2.90 V | 4.9 % | 1.154 V | 1.286 V | 50.2 mW | 0.178 to 1.402 V | 28.5 % |
| slow_hot | 9.76 dBm | 46.9 % | 2.69 V | 9.1 % | 1.153 V | 1.256 V | 47.7 mW | 0.190 to 1.377 V | 24.8 % |
| fast_cold | 11.35 dBm | 59.4 % | 3.18 V | 7.4 % | 1.280 V | 1.338 V | 60.1 mW | 0.210 to 1.450 V | 29.0 % |
| ss_bcs_hot | 9.69 dBm | 48.1 % | 2.67 V | 14.4 % | 1.153 V | 1.247 V | 46.1 mW | 0.196 to 1.359 V | 25.1 % |
| ss_bcs_cold | 10.33 dBm | 52.1 % | 2.85 V | 10.9 % | 1.154 V | 1.268 V | 47.8 mW | 0.189 to 1.379 V | 28.4 % |
| ff_wcs_cold | 11.22 dBm | 58.1 % | 3.16 V | 3.9 % | 1.279 V | 1.344 V | 60.2 mW | 0.209 to 1.472 V | 28.1 % |
| ff_wcs_hot | 10.80 dBm | 55.1 % | 3.02 V | 7.2 % | 1.278 V | 1.341 V | 59.8 mW | 0.211 to 1.466 V | 25.6 % |
| ff_hot_low | 10.68 dBm | 54.1 % | 2.95 V | 10.6 % | 1.156 V | 1.222 V | 52.6 mW | 0.195 to 1.326 V | 28.1 % |
| ff_hot_high | 10.94 dBm | 56.4 % | 3.04 V | 10.4 % | 1.278 V | 1.337 V | 59.8 mW | 0.213 to 1.447 V | 26.4 % |

The supply power is held to 60 mW by the specification only at tt; at the fast corners with vdd at 1.26 V it reaches 60.1 to 60.2 mW. Every corner and crossing meets the 9.5 dBm aimed at before drawing; the least is 9.69 dBm at ss_bcs_hot, kept as the row pout_passive_crossing in `signoff/pa_crossings.toml`. The gate's highest level, 1.472 V at ff_wcs_cold, stays under the lv clamp's 1.5 V.

### startup, input_loop, det_acc

| Corner | ton, worst | Burst drain peak | Disabled drain current | Phase margin | Detector error (no mismatch) |
|---|---|---|---|---|---|
| tt | 37.4 ns | 3.00 V | 1.43 uA | 90.2 deg | 0.08 dB |
| slow_cold | 73.8 ns | 2.90 V | 1.77 uA | 74.9 deg | 0.15 dB |
| slow_hot | 60.5 ns | 2.69 V | 0.63 uA | 83.8 deg | 0.19 dB |
| fast_cold | 25.6 ns | 3.18 V | 2.40 uA | 96.0 deg | 0.22 dB |
| ss_bcs_hot | 39.0 ns | 2.38 V | 1.01 uA | 78.8 deg | 0.20 dB |
| ss_bcs_cold | 47.7 ns | 2.53 V | 2.57 uA | 72.9 deg | 0.20 dB |
| ff_wcs_cold | 41.0 ns | 3.17 V | 1.24 uA | 99.1 deg | 0.23 dB |
| ff_wcs_hot | 33.3 ns | 3.02 V | 0.98 uA | 99.7 deg | 0.18 dB |
| ff_hot_low | 24.1 ns | 2.95 V | 0.28 uA | 94.0 deg | 0.25 dB |
| ff_hot_high | 21.0 ns | 3.04 V | 0.32 uA | 97.5 deg | 0.19 dB |

`startup` runs at the corner's drain supply (0.8 V at the ss crossings, 0.9 V at the ff ones) and, at the sign-off's corners, also at 0.9 V. Start-up is longest at slow_cold because the gate's reference starts only when the drive toggles.

### no_drive

| Corner | Idle drain current | Gate at rest | Idle vdd current |
|---|---|---|---|
| tt | 0.27 uA | 0.0 mV | 1.26 mA |
| slow_cold | 0.03 uA | 0.0 mV | 0.34 mA |
| slow_hot | 0.07 uA | 0.0 mV | 0.71 mA |
| fast_cold | 0.84 uA | -0.1 mV | 2.13 mA |
| ss_bcs_hot | 0.07 uA | 0.0 mV | 0.79 mA |
| ss_bcs_cold | 0.03 uA | 0.0 mV | 0.40 mA |
| ff_wcs_cold | 0.84 uA | -0.1 mV | 2.04 mA |
| ff_wcs_hot | 2.14 uA | 0.7 mV | 2.87 mA |
| ff_hot_low | 2.14 uA | 0.7 mV | 2.02 mA |
| ff_hot_high | 2.14 uA | 0.7 mV | 2.97 mA |

With no carrier the drive sense in `pa_driver` raises `hold`, which holds the reference in `pa_gate` off, so the gate rests at pgnd and the idle drain current is the switch's off-state leakage. The row idle_drain_current_fast_hot (10 mismatch samples at ff_hot_low, ff_hot_high and ff_wcs_hot) in `signoff/pa_crossings.toml` gave 2.13 to 2.14 uA in `signoff run signoff/pa_crossings.toml`.

## Before the hv replica

At commit abe679a, with the former restorer, the same runs gave 9.32 dBm at ss_bcs_hot (9.5 dBm missed), and idle drain currents of 221 uA at ff_wcs_hot, 113 uA at ff_hot_high and 46 uA at ff_hot_low, with the gate resting near 0.4 V. `doc/failures/gate_bias.md` has the cause and the fix.
