# Design run

The switch and the load network come from one run of the sizing script, fed with switch figures from the `switch_char` bench. You can repeat it with `make sizing`, which writes `build/sizing.json`.

## Switch figures

The `switch_char` bench first runs the whole circuit on the test board for 100 ns, with both enables high from the start and the drain supply at 0.8 V, and reads the last 20 carrier cycles. The gate's high and low plateaus are the medians of the gate-source samples above and below its mid-level, and the peak switch current is the largest sum of the channel currents of the 28 devices. A separate `pa_switch` cell on DC sources is then set to those levels. With its gate at the high plateau it gives r_on (50 mV across the cell) and the saturation current at 2 V, and with its gate at the low plateau and 1 V on the drain it gives the cell's shunt capacitance at 1.95 GHz. The margin is the saturation current over the transient's peak switch current at the same corner.

The channel current is the `ids` operating-point variable of the kit's PSP model, saved for each device (`@n.xpa.xswitch.xm1.nsg13_hv_nmos[ids]` and so on). It leaves out the devices' junction and overlap currents, which the sizing counts as shunt capacitance. The current into the cell's drain is not read, because `pa_top` has no probe there. Once `pa_switch` has a layout, run the bench with `--schematic`, because the extracted devices are renumbered and the bench then stops with "no switch current".

The bench stops with an error and prints no figure if the transient or an operating point fails, if the gate does not switch, or if the gate's mean still moves by 1 mV or more between the two halves of the window. One run takes about 70 s on one core.

The figures below come from the schematic, each from `signoff sim signoff/pa.toml switch_char --corner CORNER --at vdrain=0.8`.

| Figure | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| Gate high plateau | 1.370 V | 1.297 V | 1.264 V | 1.451 V |
| Gate low plateau | 0.327 V | 0.321 V | 0.309 V | 0.345 V |
| r_on | 1.30 ohm | 1.36 ohm | 2.19 ohm | 0.79 ohm |
| Saturation current at 2 V | 232 mA | 167 mA | 123 mA | 390 mA |
| Peak switch current | 76.3 mA | 77.0 mA | 69.2 mA | 79.0 mA |
| Margin | 3.04 | 2.16 | 1.78 | 4.94 |
| Cell shunt capacitance at 1 V | 1.91 pF | 1.99 pF | 2.00 pF | 1.82 pF |

These are the figures of the 2.8 mm switch. The 2.4 mm switch before it gave 2.57 ohm, 105 mA and a margin of 1.56 at slow_hot.

The sizing script takes r_on at tt and the saturation current at slow_hot, where the switch is weakest. The device's own share of the shunt capacitance is about 1.17 pF (0.42 fF/um at 1 V), and the MIM and the wire load give the rest.

## Sizing run

```
python3 -m becsynth.classe design --frequency 1.95e9 --vdc 0.8 --load 35 \
    --r-on 1.30 --c-oss 1.17e-12 --l-gnd 0.2e-9 --q-ind 15 --loaded-q 1.2 \
    --feed-ratio 0.75 --isat 0.123
```

| Output | Script | Netlist | Reason for a difference |
|---|---|---|---|
| C total | 1.921 pF | 1.91 pF small-signal at 1 V (`switch_char` at tt) | |
| C_mim | 0.75 pF | 0.73 pF (`pa_switch` XCsh) | A 19 um and a 25 um MIM were tried with the 2.8 mm switch and gave less power at ss_bcs_hot (`doc/failures/pout_slow_crossing.md`). With real gate edges the switch turns off later than the script's ideal switch. A sweep of the MIM with a pulsed gate on the 1.8 mm cut gave a turn-on voltage of 3 % of the peak with 0.2 pF less than the script, and 14 % with the script's value. |
| L_feed | 2.14 nH | 2.14 nH (`pa_top` Xfeed) | |
| L_s | 4.29 nH plus 1.87 nH of match arm | 6.4 nH (`pa_top` Xseries) | Kept from the sizing of the 1.2 mm cut (X = 13.5 ohm). The 0.2 nH difference moves the turn-on voltage by less than the corners do. |
| C_s | 1.94 pF | 1.94 pF (`pa_outcaps` XCs) | |
| P_out | 11.61 dBm | 10.85 dBm in `pa_tran` at tt | The script's switch is ideal apart from r_on. The transistor's turn-off edge and the match's Q 15 loss take the rest. |
| Drain efficiency | 68.0 % | 55.6 % in `pa_tran` at tt | As above. |
| Peak switch current | 79.4 mA | 76.3 mA in `switch_char` at tt | Below the 123 mA saturation current at slow_hot, so the R1 check passes with a margin of 1.55. The transient at slow_hot peaks at 69.2 mA (margin 1.78). |
| Peak drain voltage | 2.62 V at 0.8 V | 3.01 V in `pa_tran` at tt and 0.9 V | |

The network is sized for 35 ohm, and an L match (0.92 pF MIM at rf_out beside the 0.15 pF pad, 1.87 nH of series arm in L_s, Q 0.65) brings the 50 ohm load to it. The match's MIM was later made the capacitor of a second-harmonic trap, 0.707 pF in series with 2.36 nH, which presents the same 0.94 pF at the carrier (`python3 -m becsynth.classe trap`, [failures/second_harmonic.md](failures/second_harmonic.md)). The `pa_tran` figures are from the `.ci/run` of the README and the `switch_char` figures from the tt run above, both on the schematic.
