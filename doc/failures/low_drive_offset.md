# Input stage's offset at the low end of the drive range

With -6 dBm available at rf_in, the low end of the drive range, `pa_top` (extracted blocks on the test board of `benches/pa_fixture.spice`, `det_en` high) missed two rows that no bench had run before, until the fix below.

- At ss_bcs_cold and 0.8 V, with `pa_en` raised through the board's inverter while the carrier runs, the switch's gate skipped about one carrier cycle in four to the end of the 90 ns run (waveforms of one such run looked at from 70 to 80 ns). Whether the chain lands there depends on the carrier's phase at the edge: `pa_tran` with `enable_ns` at 1.0, 1.1282, 1.2564 and 1.3846 ns (a quarter-period apart) gives 10.46, 6.71, 10.46 and 10.46 dBm and 55.7, 34.7, 55.7 and 55.7 % drain efficiency, against 9 dBm and 35 %; at 1.1923 and 1.3205 ns it gives 6.71 dBm too. With `pa_en` high from the operating point, as `pa_tran` and pout_low_drive_crossing run it, the same corner gives 10.46 dBm. At 1.1923 ns and -7.5 dBm it gives -5.88 dBm, so the drive range at this corner ends less than 1.5 dB below -6 dBm.
- At slow_cold and 0.9 V, when the carrier stops at a zero crossing after 120 cycles while `pa_en` stays high, the switch's last on-pulse lasts 0.64 ns at the gate's 0.7 V level, against 0.29 ns in the cycles before, and the drain then rings to 3.77 V against 3.6 V. The same stop gives 3.68 V at -3 dBm, 3.48 V at 0 dBm and 3.32 V at +3 dBm; at -6 dBm tt, slow_hot and fast_cold give 3.16, 3.09 and 3.18 V.

These figures are from `signoff sim` runs of `carrier_stop` and `pa_tran` on commit 168f950 with the benches' new `drive_dbm` and `enable_ns` parameters, extracted blocks; they are the rows carrier_stop_vds_peak_low_drive (`signoff/pa.toml`) and pout_enable_low_drive_crossing and drain_efficiency_enable_low_drive_crossing (`signoff/pa_crossings.toml`).

## Cause

Both come from the rest offsets of `pa_input` against the small input swing at -6 dBm: x swings about 0.13 to 0.15 V each way at the slow corners, and y 0.2 to 0.3 V.

- After a stop at the zero crossing that ends a switch-on half-cycle, x rises only to its bias, 30 to 50 mV above the first inverter's trip point, where a driven cycle takes it 0.15 V further. The first inverter, self-biased near its trip point, carries 0.12 mA at ss and -40 C (1.6 mA at ff and 85 C, the DC operating point of the 52/24 um pair), so at that overdrive its output falls slowly and stops at about 0.25 V; y then lands only 0.1 V beyond the gain stage's trip point, and the gain stage's output crosses the first driver stage's trip point about 0.35 ns late. The drive sense's timers (0.8 to 1.2 ns) act too late for a single long pulse.
- At ss_bcs_cold the first inverter's high pulses reach only 0.5 to 0.75 V, and the chain has a second steady state in which those pulses alternate in height every cycle or two and the gain stage's output misses the first driver stage's trip point on about one cycle in four. The same sizes settle in the good state from other starts, so a small change to any part moves which start lands where.

A larger offset ends the last pulse sooner but narrows the first inverter's high pulses, which is what the low-drive start loses. No offset of the present stages serves both.

## Attempts that did not hold

All runs are `signoff sim` decks of commit 168f950 with the extracted netlist of `pa_input` (or of `pa_driver`) edited in the copy, unless the row says drawn. Columns: the drain-source peak from the stop on at slow_cold, 0.9 V, -6 dBm; the output power at ss_bcs_cold, 0.8 V, with `pa_en` raised at 1.1923 ns, at -6 dBm and at -7.5 dBm. A dash is a run not made.

| Change | Stop peak | -6 dBm | -7.5 dBm |
|---|---|---|---|
| none | 3.774 V | 6.71 dBm | -5.88 dBm |
| Xup 2.3 um (stronger offset at x) | 3.769 V | 10.36 dBm | - |
| Xpd 22 kohm | 3.779 V | 10.16 dBm | - |
| first driver stage's NMOS 28 um, its sense copy 7 um (trip point lower) | 3.777 V | 10.31 dBm | - |
| Xcc 23 x 23 um | 3.767 V | 6.79 dBm | - |
| gain stage 28/12 um | 3.777 V | -0.19 dBm | - |
| first inverter's PMOS 60 um | 3.779 V | 6.86 dBm | - |
| first inverter 80/36 um, Xcin 39 x 39 um | 3.678 V | 10.57 dBm | 10.52 dBm |
| the same with the gain stage 54/24 um and Xcc 24.5 x 24.5 um | 3.772 V | 10.57 dBm | 10.54 dBm |
| the same first inverter with Xup 2.3 um | 3.586 V | 10.56 dBm | 10.44 dBm |
| the same first inverter with Xpd 22 kohm | 3.659 V | 10.50 dBm | 9.78 dBm |
| first inverter 104/48 um, Xcin 45 x 45 um | 3.521 V | 10.57 dBm | 10.56 dBm |
| the same with Xup 2.3 um | 3.423 V | 10.57 dBm | 10.54 dBm |
| the same with Xup 2 um | 3.312 V | 10.56 dBm | 10.45 dBm |
| first inverter 130/60 um, Xcin 50 x 50 um, Xup 2.3 um | 3.290 V | 10.57 dBm | 7.05 dBm |
| the same with Xup 2 um | 3.193 V | 10.57 dBm | 10.46 dBm |

The edits above keep the wiring of the drawn 52/24 um inverter. The 104/48 um inverter with Xcin 45 x 45 um was then drawn by `layout/pa_input.tcl` (DRC 0, LVS match), which added 17 fF of wiring on first (52 fF against 35 fF) and 9 fF on x, and the runs were repeated on its extraction:

| Drawn 104/48 um, Xcin 45 x 45 um | Stop peak | -6 dBm, four phases | -7 dBm, `enable_ns` 1.0 |
|---|---|---|---|
| Xup 2 um | 3.376 V | 7.01 to 7.02 dBm | - |
| Xup 2.3 um | 3.500 V | 10.56 to 10.57 dBm | 6.97 dBm |
| Xup 2.6 um | 3.604 V | 10.57 dBm (1.0 ns only) | 10.56 dBm |

The larger inverter moves the trade but does not leave it: where the stop holds, the low-drive start fails within 1 dB, and where the start holds, the stop stands at or above 3.5 V.

A replica bias was tried too: both feedback resistors fed from a diode-connected 8.8/4 um inverter of the same ratio, with the offsets set by Xup and Xpd against it, so that the bias no longer follows the output's average. With nominal offsets of 50 mV at x and 50 mV at y, from the resistor ratios at a 0.57 V trip point, the stop gave 3.35 V, but the first inverter's high pulses reached only 0.5 V at slow_cold and at ss_bcs_cold the drive sense held the chain (-25.1 to -3.9 dBm over four phases). The replica sets its DC trip point, while the stage's threshold for a 1.95 GHz pulse lies elsewhere, which self-bias follows and a replica does not. Nominal offsets of 20 to 30 mV at x and 40 to 60 mV at y gave 3.12 to 3.77 V after the stop and 10.22 to 10.63 dBm at -6 dBm, and 15 and 80 mV stopped the chain at both corners (-13.5 dBm at ss_bcs_cold); with 30 and 30 mV or 40 and 40 mV the peak fell to 2.29 and 2.39 V, but in the second of those runs the driven cycles before the stop had already lost the gate's high level (1.0 V) and the class-E waveform (peaks of 1.6 to 1.9 V), and the first was not looked at.

## Fix

`pa_input`'s first inverter is biased in class AB. Its PMOS gate leaves x for its own node pb, which follows x through the 0.6 pF MIM `Xcp` and rests a quarter of x's level below it (`Xrs`, 20 kohm from x to pb, and `Xrk`, 60 kohm from pb to vss, rhigh of one width). Both devices then conduct well at the operating point: the pair alone, self-biased, carries 0.40 mA at ss and -40 C against 0.12 mA with the gates joined, and 2.6 against 1.6 mA at ff and 85 C (DC operating point). The gain this adds lets `Xup` go from 7 to 4 kohm (0.5 x 1.2 um), a larger offset at x, which ends the last on-pulse promptly, while -6 dBm still switches the stage at ss_bcs_cold. While disabled, pb follows x up and the PMOS is off. The parts are drawn west of `Xcin` (`doc/layout_pa_input.md`; DRC 0, LVS match).

The sizes came from edited netlists of the drawn block, as in the tables above (Xup 2.6 um with a 30 x 30 um MIM and 5 kohm to the gate: 3.76 V and 10.59 dBm at -7.5 dBm; then the larger offset):

| Class-AB first inverter, shift x/4 | Stop peak | -6 dBm | -7.5 dBm |
|---|---|---|---|
| Xup 1.6 um, 30 x 30 um MIM, 5 kohm to the gate, shift from fb | 3.603 V | 10.57 dBm | 10.57 dBm |
| Xup 1.2 um, 30 x 30 um MIM, shift from fb | 3.310 V | 10.57 dBm | 10.55 dBm |
| Xup 1.2 um, 20 x 20 um MIM, shift from fb | 3.332 V | 10.56 dBm | 10.54 dBm |
| Xup 1 um, 30 x 30 um MIM, shift from fb | 3.167 V | 10.56 dBm | 10.46 dBm |
| Xup 1.2 um, 20 x 20 um MIM, shift from x (40 and 120 kohm) | 3.272 V | 10.56 dBm | 10.55 dBm |

A second PMOS on the shifted node beside the first inverter's PMOS, in place of the split gate, lost -7.5 dBm at 24 um (-6.45 dBm). The shift is taken from x rather than fb because both ends of the divider then lie beside `Xcp`.

On the drawn block's extraction, in `signoff sim` decks with the rest of the core extracted: the stop at -6 dBm and slow_cold gives 3.306 V (was 3.774 V) and 3.219, 3.195 and 3.119 V at -3, 0 and +3 dBm; every other corner and the 20 ns fades stay at or under 3.123 V; the gate rests within 2.20 ns at slow_cold; `pa_en` raised at ss_bcs_cold gives 10.56 dBm at all four phases at -6 dBm and 10.55 dBm at -7.5 dBm; `pa_tran` at the four corners at -6 and +3 dBm stays within 0.03 dB and 0.3 points of drain efficiency of its earlier figures.

In the clean-clone `.ci/run` of commit 7ec6453 (extracted core), carrier_stop_vds_peak_low_drive gives 3.05, 3.31, 2.89 and 3.12 V at tt, slow_cold, slow_hot and fast_cold, pout_enable_low_drive_crossing 10.56 dBm and drain_efficiency_enable_low_drive_crossing 56.4 % at each of the four phases, and every row that was met before is met in the same run, the carrier stop at 0 dBm (3.20 V at slow_cold, was 3.48 V) and the -6 dBm drive rows (10.56 dBm at ss_bcs_cold, 9.91 dBm at ss_bcs_hot) among them.
