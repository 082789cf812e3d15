# Bench run time

CI is sized as a ratio: the user time of a clean-clone `.ci/run` must stay under 100 times the user time of one `pa_tran` run at tt, measured alone on the same machine. The README's run-time table gives both figures and each bench's core-seconds. The sections below say what each cut was checked against, newest first.

## Timed on commit 337e9df

The clean-clone `.ci/run` of commit 337e9df, with both modes, used 8,340 s of user time on a 2.6 GHz machine of 8 cores, not the 2.0 GHz machine of the run below. Seven `pa_tran` runs at tt on its deck, timed alone one after another right after it, took 55.31 to 56.14 s (median 55.48 s), so the run stands at 150 times one `pa_tran` run and misses the budget of 100. At those times the benches make 148 `pa_tran` runs: `det_acc` 43, `pa_tran_hp` 29, `pa_tran` 20, `ctrl_cosim` 16, `det_acc_hp` 13, `startup` 8, `startup_hp` 8, `model_cmp` 5, `no_drive` 4 and `no_drive_hp` 1. On this machine the benches' ngspice runs take about half their time on the earlier one, while the ratio rose, so the earlier ratio of 126 cannot be compared with it bench by bench. No cut of the base mode's benches was made since commit f4bb226, and the three cuts listed under it are still untried.

## Timed on commit f4bb226

The clean-clone `.ci/run` of commit f4bb226 used 13,823 s of user time. Seven `pa_tran` runs at tt on its deck, timed alone one after another right after it, took 101.5 to 129.3 s (median 109.5 s), so the run stands at 126 times one `pa_tran` run and misses the budget of 100. The d65454e run's ratio of 91 rested on one `pa_tran` time of 138.35 s, which these runs do not reproduce. The README's run-time table gives each bench's core-seconds.

At those times the benches alone make 96 `pa_tran` runs: `det_acc` 42, `pa_tran` 20, `ctrl_cosim` 16, `startup` 9, `model_cmp` 5 and `no_drive` 4. The other 55 core-minutes are the simulators running eight at a time, the digital flow, layout, extraction, DRC, LVS and the tests. The budget therefore needs cuts inside the benches whose run count is fixed (10 detector samples at four corners, the controller at four corners). These have not been tried yet: starting the carrier in `ctrl_cosim` shortly before the enable edge, so that the disabled first 70 ns run on long time steps; releasing the reset and the requests in `ctrl_cosim` at the first clock edge (about 20 ns less); and one transient for the trim and the stepped runs of `det_acc` where the corner's temperature is 27 C.

## High-power mode

The mode's benches follow the base mode's decks. Each figure below comes from `signoff sim` or from a run folder of the clean-clone `.ci/run` of commit 337e9df rerun by hand with only its `tran` line changed, with the mode's own blocks as schematics.

| Bench | Setting | Checked against |
|---|---|---|
| `pa_tran_hp` | `tran 2p 90n 79n`, as `pa_tran` | a 150 ns run at 1.5 V: at slow_cold 15.943 against 15.988 dBm and 50.70 against 51.16 % drain efficiency, at slow_hot 15.056 against 15.068 dBm and 45.64 against 45.83 %. The stack's peaks still rise after 90 ns while the upper gate settles: the drain-source peak reads 2.456 against 2.396 V at slow_cold and 2.291 against 2.244 V at slow_hot, the gate peak 2.041 against 1.977 V and 1.890 against 1.842 V. The stress rows therefore read about 0.06 V low at the slow corners; fast_cold, where they bind (2.994 V against 3.3 V), was not run longer |
| `det_acc_hp` | first step 80 ns and trim run 100 ns after the operating point, 15 ns steps | runs with the first step at 150 ns, 25 ns steps and a 150 ns trim run, on the switch of the state before the upper gate's feed went from 2 to 1 kohm: err_db moved by +0.011 dB at slow_cold, -0.034 dB at slow_hot, +0.002 dB at tt and 0.000 dB at fast_cold |
| `startup_hp` | burst from 10 to 135 ns, `tran 3p 145n` | the slowest start-up, 86.7 ns at slow_cold and 1.6 V, so the burst is 1.44 times it. With 2 kohm in the upper gate's feed the output at slow_cold was still moving 0.35 dB in the last 5 ns of this burst, and the post script stopped the run (design review P8) |
| `no_drive_hp` | as `no_drive` | not checked on its own; the idle drain current is 0.003 to 0.22 uA |

The mode adds 48 core-minutes at tt times to CI (README, Run time). Its detector set with 10 mismatch samples (about 40 runs of 184 core-seconds at tt), its eight-phase sweeps at every corner and its crossings are make targets outside CI, as the design review's case P4 planned.

## Drive path drawn

The drive path's mend made the restorer in `pa_gate` settle about twice as fast (its reference is fed through 2.2 kohm onto 1.5 pF, and the 29 pF coupling capacitor charges three times faster), so the benches that wait for it were shortened. The figures come from `signoff sim` runs on the schematic of `pa_driver` and `pa_gate` with the other drawn blocks extracted, at commit 92ff174 or on its netlists.

| Bench | Before | Now | Checked against |
|---|---|---|---|
| `det_acc` | trim run and first step after 80 ns | after 30 ns | err_db without mismatch (`--samples 0 --at tstart=...`): at slow_cold 0.149 dB with 80 ns, 0.155 dB with 40 ns and 0.161 dB with 30 ns; on the whole extracted drive path 0.0285, 0.1550, 0.1241 and 0.1441 dB at tt, slow_cold, slow_hot and fast_cold with 40 ns, and 0.1606 and 0.1185 dB at slow_cold and slow_hot with 30 ns. The first step's late slope is +0.13 to +0.14 mV/ns with 30 ns, the later ones +0.02 to +0.04 mV/ns |
| `startup` | burst from 10 to 130 ns, `tran 3p 140n` | burst from 10 to 95 ns, `tran 3p 105n` | the slowest start-up, 52.3 ns at slow_cold and 0.9 V with the gain stage in `pa_input`, so the burst is 1.6 times it; the post script still fails on a run that has not settled |
| `no_drive` | `tran 25p 300n`, average over 250 to 300 ns | `tran 25p 150n`, average over 100 to 150 ns | at ff_wcs_hot the idle drain current reads 2.1293 uA over 100 to 150 ns against 2.1325 uA over 250 to 300 ns; with no carrier the gate rests at pgnd, so nothing creeps |
| `ctrl_cosim` | 380 ns, settle count 12 | 300 ns, settle count 9 | the count of 9 cycles at 50 MHz is three times the 60 ns of the worst start-up and detector settling, as 12 cycles were for 82 ns; det_ready rises 30 ns before the end, and the margin at slow_cold is 142.5 ns (203.0 ns with 12 cycles), 140.9 ns in the clean-clone `.ci/run` of commit d65454e |
| `pa_tran` | `tran 2p 90n 79n` | unchanged | the window ends well after settling: at slow_cold the 20 cycles before 90 ns read 10.6976 dBm against 10.6978 dBm before 150 ns |

Three cuts were tried and not taken. Steps of 12 ns in `det_acc` moved err_db by under 0.002 dB against 15 ns, but the late slopes rose to +0.4 mV/ns, which shows the reading still rising, so the steps stay at 15 ns. An 8 ps time step made a `det_acc` run slower, not faster (145 against 126 s of user time at slow_hot), because the simulator rejected more steps. A looser truncation-error tolerance (`trtol` 14 in place of 7) left the run time of a `det_acc` run at tt the same (129 against 128 s).

The rows were also aimed at fewer runs where that loses nothing. The three stress rows at +3 dBm hold fast_cold alone, where every one of their figures is largest at the four corners (`doc/datasheet.md` has all four). The planted network fault reruns the row zvs_typ, one transient at tt and 0.8 V that the sign-off already runs for pout, in place of zvs at every corner and both supplies, which was eight transients. The planted restorer fault still reruns `model_cmp` at the four corners.


## Schematic, before the drawn blocks

The four transient benches were shortened to about 45 % of their former core time, so that CI keeps room for layout extraction, the model bench and the digital flow. Every bench still prints the same figures, and `pa_tran` prints three more. All figures below come from transistor-level simulations of the schematic (no block is drawn yet).

### Bench settings

| Bench | Before | After |
|---|---|---|
| `pa_tran` | enable edge at 2 ns, `tran 1p 110n 99n`, linearized | enables high from the operating point, `tran 2p 90n 79n`, simulator time points |
| `det_acc` | `tstart` 40 ns, `tstep` 20 ns, 2 ps step | `tstart` 24 ns, `tstep` 15 ns, 4 ps step |
| `startup` | burst 10 to 230 ns, `tran 2p 245n`, linearized | burst 10 to 130 ns, `tran 3p 140n`, simulator time points |
| `no_drive` | `tran 10p 300n`, average over 250 to 300 ns | `tran 25p 300n`, same window |

`pa_tran` still measures the last 20 carrier cycles. Starting from the enabled operating point removes the start-up of the chain, but the gate starts at its no-drive rest level, about 0.1 V above its driven low level, and comes down with a time constant near 25 ns at slow_hot. The run is therefore 90 ns long, not much shorter than before. Against a 1 ps run, the second harmonic moves by -0.02 dB at a 2 ps step, -0.05 dB at 3 ps and -0.08 dB at 4 ps, which is why the step is 2 ps.

The `det_acc` step of 15 ns leaves the reading about 8 ns to settle at slow_hot before the last 4 ns are averaged. With 12 ns steps the late slope turns positive (up to +0.23 mV/ns at slow_hot), which shows the reading still rising. With 15 ns steps every slope is negative and follows the slow drift of the output power.

The idle drain current of `no_drive` still rises by 0.4 % in 25 ns at 250 ns (slow_hot), so its window was not shortened.

### Core time

Each pair below was run at the same time at tt, one thread each, and the figure is ngspice's user time for one run.

| Bench | Before (s) | After (s) | Runs in CI | CI before (core-min) | CI after (core-min) |
|---|---|---|---|---|---|
| `pa_tran` (0.8 V) | 116.3 | 49.5 | 8 | 15.5 | 6.6 |
| `det_acc` | 87.1 | 39.9 | 40 | 58.1 | 26.6 |
| `startup` (0.85 V) | 138.3 | 56.6 | 8 | 18.4 | 7.5 |
| `startup` (fast_cold, 0.9 V) | 138.1 | 62.4 | | | |
| `no_drive` | 22.4 | 9.3 | 4 | 1.5 | 0.6 |
| Total | | | 60 | 93.5 | 41.4 |

The CI columns take the tt time of each run. On the machine that needed 208 core-minutes for these benches, the same ratio gives about 92 core-minutes. Other runs of the new decks through `signoff sim` took 52 to 57 s for `pa_tran` and 35 to 42 s for `det_acc` at every corner below, and 53 to 73 s for one `startup` run.

### Figures before and after

Each cell gives the figure of the former deck, then that of the new one.

| `pa_tran` | tt, 0.8 V | tt, 0.9 V | slow_hot, 0.8 V | slow_hot, 0.9 V | fast_cold, 0.9 V |
|---|---|---|---|---|---|
| pout_dbm | 10.827 / 10.830 | 11.840 / 11.844 | 9.120 / 9.168 | 9.947 / 10.002 | 12.599 / 12.598 |
| drain_eff_pct | 51.88 / 51.92 | 51.36 / 51.40 | 42.48 / 42.68 | 41.29 / 41.52 | 56.97 / 57.00 |
| vds_peak (V) | 2.801 / 2.801 | 3.161 / 3.161 | 2.436 / 2.442 | 2.713 / 2.720 | 3.410 / 3.408 |
| vgd_peak (V) | 2.475 / 2.474 | 2.831 / 2.830 | 2.137 / 2.139 | 2.410 / 2.414 | 3.055 / 3.054 |
| vgs_max (V) | 1.425 / 1.426 | 1.425 / 1.426 | 1.354 / 1.358 | 1.355 / 1.359 | 1.483 / 1.483 |
| vgs_min (V) | 0.247 / 0.248 | 0.247 / 0.247 | 0.210 / 0.212 | 0.209 / 0.211 | 0.275 / 0.275 |
| supply_mw | 46.65 / 46.66 | 52.92 / 52.93 | 38.87 / 39.02 | 43.45 / 43.65 | 59.38 / 59.37 |
| vdd_mw | 23.33 / 23.35 | 23.17 / 23.19 | 19.65 / 19.68 | 19.53 / 19.56 | 27.45 / 27.46 |
| vdrain_mw | 23.32 / 23.32 | 29.75 / 29.75 | 19.23 / 19.35 | 23.92 / 24.10 | 31.93 / 31.91 |
| von_pct | 5.00 / 4.92 | 4.85 / 4.76 | 10.61 / 10.24 | 11.29 / 10.89 | 4.09 / 4.04 |
| h2_dbc | -15.838 / -15.858 | -15.768 / -15.789 | -16.183 / -16.260 | -15.997 / -16.082 | -15.012 / -15.031 |
| pae_pct | / 25.95 | / 28.88 | / 21.16 | / 22.92 | / 30.64 |
| vdd_vss_max (V) | / 1.214 | / 1.213 | / 1.151 | / 1.150 | / 1.276 |
| lv_vds_max (V) | / 1.263 | / 1.263 | / 1.217 | / 1.218 | / 1.315 |

At tt and fast_cold every figure stays within 0.05 dB, 0.5 percentage points, 10 mV and 0.3 mW of the former deck. At slow_hot the output power at 0.9 V (+0.056 dB) and the second harmonic at both supplies (-0.077 and -0.085 dB) move by more, because the former deck had not settled there either. It approached from below and the new one approaches from above. Against the new deck run to 300 ns at slow_hot and 0.9 V (9.979 dBm, -16.05 dBc), the former deck reads 0.033 dB and 0.05 dB off, and the new one 0.023 dB and 0.03 dB. At 0.8 V, a 250 ns run of the former deck gives 9.146 dBm and -16.22 dBc. A run of the new deck stopped at 135 ns in place of 90 ns reads the same within the bounds above at tt, slow_cold, slow_hot and fast_cold, and the output power within 0.02 dB. These longer runs use the new deck with only its `tran` line changed.

The three new figures are defined as follows.

| Figure | Unit | Definition over the window |
|---|---|---|
| pae_pct | % | fundamental output power over the sum of vdd and vdrain power |
| vdd_vss_max | V | largest of v(vdd) - v(pgnd) and v(xpa.vdd_quiet) - v(vss), on the die |
| lv_vds_max | V | largest drain-source voltage of the lv output devices: in_out, det_p and det_n against vdd_quiet and vss, the driver's mid node, drv_out and last_out against vdd and pgnd |

| `det_acc` err_db | Before | After |
|---|---|---|
| tt | 0.0551 | 0.0534 |
| slow_hot | 0.1512 | 0.1468 |

| `startup` | ton_ns | vds_burst_peak (V) | idrain_off_ua |
|---|---|---|---|
| tt, 0.85 V | 31.79 / 31.79 | 2.980 / 2.978 | 1.378 / 1.416 |
| tt, 0.9 V | 32.31 / 32.31 | 3.160 / 3.157 | 1.313 / 1.350 |
| slow_cold, 0.8 V | 58.46 / 58.46 | 2.665 / 2.660 | 1.654 / 1.660 |
| slow_cold, 0.9 V | 60.00 / 59.49 | 2.991 / 2.985 | 1.735 / 1.742 |
| slow_hot, 0.8 V | 47.69 / 47.69 | 2.438 / 2.435 | 0.521 / 0.557 |
| slow_hot, 0.9 V | 49.23 / 48.72 | 2.715 / 2.712 | 0.566 / 0.602 |
| fast_cold, 0.9 V | 24.10 / 24.10 | 3.408 / 3.407 | 2.319 / 2.416 |

The burst now measures start-up times up to about 100 ns. A slower start-up stops the post script with "has not settled", so it cannot pass unseen. The disabled drain current is the average over the first 9 ns of a ripple of up to ±0.73 mA (fast_cold), so it moves by up to 0.1 uA with the time step.

`no_drive` reads the same to four digits at tt and slow_hot (1.275 and 0.925 uA of idle drain current).

### Commands

The figures were made from the worktree root with these commands, the former ones on the parent commit of the bench changes.

| Bench | Command |
|---|---|
| `pa_tran` | `signoff sim signoff/pa.toml pa_tran --corner tt --at vdrain=0.8,0.9`, and the same at slow_hot, and at fast_cold with `--at vdrain=0.9` |
| `det_acc` | `signoff sim signoff/pa.toml det_acc --corner tt --samples 0`, and the same at slow_hot |
| `startup` | `signoff sim signoff/pa.toml startup --corner tt`, and the same at slow_cold and slow_hot, and at fast_cold with `--at vdrain=0.9` |
| `no_drive` | `signoff sim signoff/pa.toml no_drive --corner tt`, and the same at slow_hot |

The core times were taken with `/usr/bin/time -f %U ngspice -b run.sp` in the run folders that these commands leave under `build/signoff/`.

### The restorer's start from the operating point

Since commit 60a9f4a the reference of `pa_gate` starts only when the drive toggles, so every bench that starts from the enabled operating point also waits for the reference (about 30 ns) and for the gate's low level to come up (a time constant near 18 ns). `pa_tran` keeps its 90 ns: a 300 ns run at slow_hot and slow_cold reads within 0.03 dB of it. `det_acc` needed more: with 24 ns before the trim and the first step, its error at slow_cold was 0.42 dB against 0.15 dB with 80 ns (`--samples 0`), so `tstart` is now 80 ns. The first step's late slope is then at most +0.047 mV/ns (slow_hot), about 0.01 dB over the step. One `det_acc` run at tt now takes 106 core-seconds in place of about 40, about 71 core-minutes over the 40 runs in CI (`signoff sim signoff/pa.toml det_acc --corner tt --samples 0`, alone on the machine).
