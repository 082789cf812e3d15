# Verilog-A model of the PA

The model replaces the transistors of the drive chain, the switch and the detector with three continuous-time Verilog-A modules in `models/pa_model.va`. The load network keeps the kit's MIM capacitors and the Q 15 inductors of `models/ind_q15.spice`, and the benches keep `benches/pa_fixture.spice`. `models/pa_model.spice` holds `pa_model_top`, which has the ports of `pa_top`, so a bench can place either one.

You compile the model with `make model`, which runs OpenVAF and writes `build/models/pa_model.osdi`. A deck loads it with `pre_osdi` in a `.control` block ahead of the netlist, then gives three model cards: `pa_switch_fit` (module `pa_switch_model`), `pa_drive_fit` (`pa_gate_drive`) and `pa_det_fit` (`pa_detector`). The model uses no `transition`, `absdelay`, `cross`, `timer` or `idtmod`, because OpenVAF compiles them and then gives wrong results.

## Equations

### Switch

The channel sees its gate through a lag of time constant t_gate, which stands for the gate resistance against the gate capacitance:

v_gc + t_gate dv_gc/dt = v_gs

The overdrive is rounded at the threshold, and the channel conducts in the linear region and saturates like a velocity-limited device:

| Quantity | Equation |
|---|---|
| overdrive | v_ov = v_round ln(1 + exp((v_gc - V_th) / v_round)) |
| linear-region conductance | g_on = beta v_ov |
| saturation current | I_sat = k_sat v_ov^alpha (1 + lambda abs(v_ds)) |
| channel current | i_d = g_on v_ds / (1 + abs(g_on v_ds / I_sat)^n)^(1/n) |

The knee exponent n sets how sharply the channel passes from its on-resistance to its saturation current. The current is odd in v_ds, so the switch conducts in reverse with the same law.

The output capacitance is a junction law, C_oss(v) = C_j0 / (1 + v / phi)^m, charged through a series resistance r_j that carries its loss at the carrier. Below -phi / 2 the charge continues on a straight line, as SPICE's junction does, so a drain that rings below ground gives no overflow. C_oss holds everything that the drain sees with the gate held: the junctions, the gate-drain capacitance and the drawn wiring of the extracted cell. The MIM part of the shunt capacitance stays a kit `cap_cmim`.

### Gate drive

The drive is a sine at 1.95 GHz, limited by a tanh of gain 8 and passed through a first-order lag of time constant tau:

| Quantity | Equation |
|---|---|
| limited sine, 0 to 1 | s = (1 + tanh(8 (sin(2 pi f t) - offset)) / tanh(8)) / 2 |
| target | v_t = en (V_low + (V_high - V_low) s) |
| lagged level | v_lag + tau dv_lag/dt = v_t |

The offset sets the duty cycle, and en is a smooth step at half of vdd on `pa_en`. The drive sits behind 1 ohm.

The drive also carries the supply current of every lv block: it draws i_vdd = en I_supply from vdd into pgnd, where I_supply is the mean vdd current of the transistor run. So the model's overall efficiency counts the driver's power, and the current lifts pgnd through its return as the transistor drive's does. In the transistors the input stage and the detector return to vss; the model returns all of the current to pgnd. `pa_model_top` carries the die's vdd decoupling, 125 pF from vdd to pgnd for the MOS capacitors of `pa_drvlast` and 10.5 ohm with 50 pF from vdd to vss for the filter of `pa_supply`, so the current's step at a `pa_en` edge meets the decoupling and not the 1 nH vdd lead alone.

### Detector

The detector holds the rectified carrier through a first-order lag of 2 ns and scales its mean by pi / 2, so the held level is the carrier amplitude A. The reading follows the straight line of the detector law, det_p - det_n = en G max(A - A_0, 0), with the maximum rounded over 10 mV. det_n sits at the common-mode level V_cm, and both outputs have 100 ohm.

## Fitting

`model_cmp` is a command bench in `signoff/pa.toml` (`python3 -m becsynth.modelcmp`). At each corner it runs three simulations in the corner's folder under `build/signoff/`, all through the corner's own kit models and the extracted netlists of the drawn blocks:

1. The whole circuit in the conditions of `pa_tran` (0.8 V drain supply, 2 ps step, the last 20 carrier cycles of a 90 ns run). It gives the transistor output power, the gate waveform and the detector reading.
2. The switch cell alone. The gate levels come from the first run: r_on with 50 mV across the cell for gates from the low plateau to 0.1 V above the high one, the current at 2 V over the same gates, the output curve at the high plateau, the gate admittance midway between the plateaus, and C_oss from 0 to 3 V at the low plateau, less the shunt MIM measured alone.
3. The model with the fitted parameters, in the same fixture and window as the first run.

The fits are in `becsynth/modelfit.py`:

| Parameter | Taken from |
|---|---|
| V_th, beta, v_round | least squares of g_on = beta v_ov to 1 / r_on over the gate sweep |
| k_sat, alpha | straight line in logarithms of the 2 V current against v_ov, less the lambda rise |
| lambda | slope of the output curve beyond 1.5 V |
| n | least squared error of the channel law on the output curve |
| t_gate | series resistance times capacitance of the gate admittance at 1.95 GHz |
| C_j0, phi, m | straight line in logarithms for each phi on a grid, the phi of least residual kept |
| r_j | real part of the output capacitance's impedance at 1 V |
| V_low, V_high | set so that the model's median levels equal the medians of each side of the transistor gate's mid-level |
| offset | the share of the cycle that the transistor gate spends above its mid-level |
| I_supply | the mean vdd current at the board over the window of the transistor run |
| tau | the model's mean 10 to 90 % edge equals the transistor gate's mean of rise and fall |
| G, A_0, V_cm | A_0 from the straight line of `becsynth/detector_law.csv`, G and V_cm from the transistor reading at the corner |

The bench prints every parameter, the output powers of both simulations and `pout_err_db`, their difference as an absolute value. It exits non-zero when a simulation fails or a fit finds no answer. The pytest cases in `tests/test_modelfit.py` check the fits on inputs with known answers.

## Parameters per corner

The table comes from the `model_cmp` runs of `make model-records` on commit 7ec6453, one a corner, the same command and netlists as CI's, on the extracted netlists of the seven drawn blocks and the schematics of `pa_supply`, `det_peak` and `det_buf`.

| Parameter | Unit | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| gate low plateau (median) | V | 0.4613 | 0.4581 | 0.4512 | 0.457 |
| gate high plateau (median) | V | 1.369 | 1.333 | 1.308 | 1.393 |
| gate rise, 10 to 90 % | ps | 57.13 | 62.95 | 68.19 | 43.82 |
| gate fall, 10 to 90 % | ps | 58.45 | 74.2 | 80.38 | 44.15 |
| share of the cycle above mid-level |  | 0.4631 | 0.5026 | 0.497 | 0.441 |
| V_low | V | 0.4552 | 0.4409 | 0.4293 | 0.456 |
| V_high | V | 1.382 | 1.35 | 1.331 | 1.398 |
| offset |  | 0.1158 | -0.008271 | 0.009419 | 0.1842 |
| tau | ps | 23.75 | 29.2 | 32.07 | 16.47 |
| I_supply | mA | 20.5 | 18.63 | 18.82 | 22.73 |
| r_on at the high plateau | ohm | 1.306 | 1.265 | 2.026 | 0.8487 |
| current at 2 V, high plateau | mA | 231.4 | 185.5 | 140.1 | 348.8 |
| V_th | V | 0.7039 | 0.8254 | 0.7348 | 0.6742 |
| v_round | V | 0.05446 | 0.05319 | 0.06395 | 0.04647 |
| beta | S/V | 1.151 | 1.551 | 0.8598 | 1.645 |
| k_sat | mA | 383.3 | 419.3 | 284.9 | 511.7 |
| alpha |  | 1.561 | 1.424 | 1.55 | 1.506 |
| lambda | 1/V | 0.06924 | 0.07976 | 0.08141 | 0.0596 |
| n |  | 2.3 | 2.35 | 2.3 | 2.35 |
| t_gate | ps | 6.021 | 5.706 | 5.64 | 6.474 |
| C_oss at 0 V | pF | 1.755 | 1.736 | 1.783 | 1.731 |
| C_oss at 1 V | pF | 1.573 | 1.582 | 1.588 | 1.56 |
| C_j0 | pF | 1.742 | 1.734 | 1.771 | 1.72 |
| phi | V | 2.2 | 3.202 | 1.581 | 3.061 |
| m |  | 0.2763 | 0.3419 | 0.2252 | 0.353 |
| r_j | ohm | 0.7585 | 0.7669 | 0.8202 | 0.6943 |
| shunt MIM alone | pF | 0.3866 | 0.4249 | 0.4251 | 0.3481 |
| G |  | 0.4042 | 0.415 | 0.4012 | 0.4081 |
| A_0 | V | 0.06334 | 0.06334 | 0.06334 | 0.06334 |
| V_cm | V | 0.3141 | 0.2056 | 0.2773 | 0.3406 |

## Errors against the extracted transistors

From the same `model_cmp` runs:

| Corner | Transistors (dBm) | Model (dBm) | pout_err_db (dB) |
|---|---|---|---|
| tt | 10.77 | 10.99 | 0.216 |
| slow_cold | 10.66 | 10.96 | 0.297 |
| slow_hot | 9.99 | 10.33 | 0.339 |
| fast_cold | 11.15 | 11.35 | 0.200 |

The locked row `model_pout` allows 0.7 dB at every corner, and every corner meets it. The aim of 0.3 dB is met at tt, slow_cold and fast_cold and missed by 0.039 dB at slow_hot. The gate's share above mid-level stands at 0.44 to 0.50, and the errors moved by under 0.1 dB against commit d65454e (0.153, 0.308, 0.344 and 0.107 dB) and by under 0.03 dB against the input stage before its class-AB bias (0.225, 0.315, 0.364 and 0.202 dB at commit ec0a48a). The model gives more power than the transistors at every corner, and most at the slow corners.

The error sits in the switch. These checks were run at tt by hand on the model deck of the tt run, before r_j was added, when the tt error was 0.36 dB. Driven by the transistor gate's own waveform (one cycle repeated as a PWL source), the model switch still gave 0.36 dB more than the circuit, while the extracted switch on that same waveform and in the same network gave 10.71 dBm against the circuit's 10.76 dBm. The model's drain rose about 20 ps earlier after turn-off than the transistor's. The fitted t_gate (5 to 6 ps) does not account for that. A t_gate of 25 ps, set by hand, brought the error down to 0.28 dB, but no measurement of the switch gives that value, so the model keeps the measured one. Adding r_j took about 0.1 dB off the error at tt and slow_hot, and the rounded threshold moved it by less than 0.02 dB. Carrying the vdd current on the drive (I_supply) took a further 0.03 to 0.04 dB off at every corner (tt 0.273 to 0.235 dB, slow_hot 0.530 to 0.498 dB, at commit c8f9bb5), because the current now lifts pgnd through its return as in the transistor run. Those two figures were taken before the second-harmonic trap; with the trap in both the model's and the transistors' network, the errors in the table above moved by less than 0.04 dB.

## Own row and planted fault

Each `model_cmp` run also runs the fitted model through an enable edge: the board's `pa_en` rises at 10 ns through the board's inverters, with a 10 ps step, and the output power over `pa_tran`'s window is compared with that of the same model enabled from the operating point. The project's row `model_enable_edge` allows 0.1 dB, and the bench fails when that run stops. The clean-clone `.ci/run` of commit ec0a48a gave 0.046, 0.046, 0.052 and 0.036 dB at tt, slow_cold, slow_hot and fast_cold.

The bench's r_on at the high plateau is judged by the project's row `driven_switch_ron` (at most 2.4 ohm, the limit of the drawn switch's own row). The planted fault `fault_circuit_model` (`tests/faults/gate_divider_length.patch`) types the clamp divider's upper resistor as 2.8 um long instead of 28 um, in `circuits/pa_gate.spice` and in `layout/pa_gate.tcl` alike, because `pa_gate` is drawn and every bench simulates its extraction. The fault's build remakes the layouts and their extractions. Both gate plateaus then drop and r_on at slow_hot rises above 2.4 ohm. The fault reruns the row driven_switch_ron_slow_hot, the same figure at slow_hot alone. With the same slip at the earlier length of 31.5 um, one `signoff sim signoff/pa.toml model_cmp --corner slow_hot` on a copy with the patch applied gave 2.67 ohm against 2.02 ohm without it; the clean-clone CI run of commit d65454e caught the fault at 28 um.

## Long records

The records that are too long for CI run on the model: `make model-records` fits the model at tt, slow_cold, slow_hot and fast_cold by `model_cmp` (in `build/records/CORNER`), then runs the model in `pa_tran`'s fixture and window at drain supplies from 0.5 to 0.9 V in 50 mV steps (50 ohm load) and at loads from 35 to 70 ohm in 5 ohm steps (0.8 V), 64 runs of about 7 s each. `python3 -m becsynth.modelrecords` writes every figure, and any run that failed, into [model_records.md](model_records.md) and draws [plot_model_records.png](plot_model_records.png). The crossings of `signoff/pa_crossings.toml` are not run on the model, because `model_cmp` fits only at the four corners of `signoff/pa.toml`.

What the records show, run by `make model-records` at commit 7ec6453, with the die's vdd decoupling in `pa_model_top` (model, sets fitted on the extracted core; every run gave its figures):

- Output power rises with the square of the supply, from 6.3 to 7.1 dBm at 0.5 V to 11.3 to 12.4 dBm at 0.9 V over the four corners. The model's figures sit 0.20 to 0.34 dB above the transistors' (see the errors above), so the lowest transistor figure at 0.8 V, 9.99 dBm at slow_hot, is the one to design with.
- Drain efficiency barely moves with the supply: 58.1 to 57.5 % at tt, 53.0 to 51.3 % at slow_hot from 0.5 to 0.9 V. At slow_hot it falls with the supply, because the switch's saturation current is closest to the peak current there. The model gives 51.3 % at slow_hot and 0.9 V, while the transistors give 48.2 % there (`pa_tran` on the extracted core at 0.9 V and -6 dBm, drawn input stage of commit 7ec6453), so the model is about 3 points optimistic where the switch saturates.
- Overall efficiency (output power over both supplies) rises from 14.0 to 16.1 % at 0.5 V to 28.3 to 32.0 % at 0.9 V, because the vdd current does not scale with the drain supply.
- Harmonics over every supply: H2 -41.3 to -41.8 dBc at tt (the trap on its notch) and -31.1 to -32.9 dBc at the other corners, where the MIM's corner detunes the trap; H3 -32.5 to -34.2 dBc, H4 -39.6 to -40.6 dBc, H5 -49.1 to -50.8 dBc.
- Against the load, the output power holds within 0.17 dB of its 50 ohm figure from 35 to 70 ohm at slow_cold and within 0.28 dB at slow_hot. It falls by 0.26 dB at the 70 ohm end at tt and by 0.56 dB at the 70 ohm end at fast_cold, where it rises by 0.38 dB at 35 ohm. The drain efficiency rises with the load (51.8 % at 35 ohm to 60.9 % at 70 ohm at tt) and the drain peak falls (2.94 V to 2.45 V at tt). The highest drain peak in the load records is 3.05 V at 35 ohm, fast_cold, 0.8 V; at 0.9 V the supply records give 3.14 V into 50 ohm at fast_cold, and a 35 ohm load at 0.9 V was not run. Below 50 ohm the second harmonic rises: at 35 ohm it reaches -28.4 to -29.4 dBc at slow_cold, slow_hot and fast_cold, above the -30 dBc that the stretch row asks at 50 ohm.
- Detector: with the typical law and the one-point trim at 0.8 V, the model's reading gives the step powers within 0.031 dB (fast_cold) to 0.109 dB (slow_hot), against the 1.5 dB of `detector_error`. The model's detector is a straight line in the carrier amplitude, so this record shows how far the typical law's curvature stands from a straight detector at each corner; the transistor detector's own shape is judged by `det_acc`.
