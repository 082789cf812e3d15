# Design run

The switch and the load network come from one run of the sizing script, fed with switch figures from the `switch_char` bench. You can repeat it with `make sizing`, which writes `build/sizing.json`.

## Switch figures

The `switch_char` bench first runs the whole circuit on the test board for 100 ns, with both enables high from the start and the drain supply at 0.8 V, and reads the last 20 carrier cycles. The gate's high and low plateaus are the medians of the gate-source samples above and below its mid-level, and the peak switch current is the largest sum of the channel currents of the 28 devices. A separate `pa_switch` cell on DC sources is then set to those levels. With its gate at the high plateau it gives r_on (50 mV across the cell) and the saturation current at 2 V, and with its gate at the low plateau and 1 V on the drain it gives the cell's shunt capacitance at 1.95 GHz. The margin is the saturation current over the transient's peak switch current at the same corner.

The channel current is the `ids` operating-point variable of the kit's PSP model, saved for each device (`@n.xpa.xswitch.xm1.nsg13_hv_nmos[ids]` and so on). It leaves out the devices' junction and overlap currents, which the sizing counts as shunt capacitance. The current into the cell's drain is not read, because `pa_top` has no probe there. Once `pa_switch` has a layout, run the bench with `--schematic`, because the extracted devices are renumbered and the bench then stops with "no switch current".

The bench stops with an error and prints no figure if the transient or an operating point fails, if the gate does not switch, or if the gate's mean still moves by 1 mV or more between the two halves of the window. One run takes about 70 s on one core.

The figures below come from the schematic, each from `signoff sim signoff/pa.toml switch_char --corner CORNER --at vdrain=0.8`.

| Figure | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| Gate high plateau | 1.364 V | 1.288 V | 1.261 V | 1.438 V |
| Gate low plateau | 0.320 V | 0.303 V | 0.294 V | 0.345 V |
| r_on | 1.54 ohm | 1.62 ohm | 2.57 ohm | 0.94 ohm |
| Saturation current at 2 V | 196 mA | 139 mA | 105 mA | 326 mA |
| Peak switch current | 78.5 mA | 77.4 mA | 67.0 mA | 82.2 mA |
| Margin | 2.49 | 1.79 | 1.56 | 3.97 |
| Cell shunt capacitance at 1 V | 1.75 pF | 1.83 pF | 1.83 pF | 1.66 pF |

At 0.9 V (`--corner slow_hot --at vdrain=0.9`) the peak switch current at slow_hot rises to 74.0 mA and the margin falls to 1.42, while the gate's plateaus move by less than 2 mV.

The sizing script takes r_on at tt and the saturation current at slow_hot, where the switch is weakest. The device's own share of the shunt capacitance is about 1.0 pF (0.42 fF/um at 1 V), and the MIM and the wire load give the rest.

## Sizing run

```
python3 -m becsynth.classe design --frequency 1.95e9 --vdc 0.8 --load 35 \
    --r-on 1.54 --c-oss 1.0e-12 --l-gnd 0.2e-9 --q-ind 15 --loaded-q 1.2 \
    --feed-ratio 0.75 --isat 0.105
```

| Output | Script | Netlist | Reason for a difference |
|---|---|---|---|
| C total | 1.920 pF | 1.75 pF small-signal at 1 V (`switch_char` at tt) | |
| C_mim | 0.92 pF | 0.73 pF (`pa_switch` XCsh) | With real gate edges the switch turns off later than the script's ideal switch. A sweep of the MIM with a pulsed gate on the 1.8 mm cut gave a turn-on voltage of 3 % of the peak with 0.2 pF less than the script, and 14 % with the script's value. |
| L_feed | 2.14 nH | 2.14 nH (`pa_top` Xfeed) | |
| L_s | 4.32 nH plus 1.87 nH of match arm | 6.4 nH (`pa_top` Xseries) | Kept from the sizing of the 1.2 mm cut (X = 13.5 ohm). The 0.2 nH difference moves the turn-on voltage by less than the corners do. |
| C_s | 1.94 pF | 1.94 pF (`pa_outcaps` XCs) | |
| P_out | 11.45 dBm | 10.87 dBm in `pa_tran` at tt | The script's switch is ideal apart from r_on. The transistor's turn-off edge and the match's Q 15 loss take the rest. |
| Drain efficiency | 66.6 % | 52.1 % in `pa_tran` at tt | As above. |
| Peak switch current | 78.1 mA | 78.5 mA in `switch_char` at tt | Below the 105 mA saturation current at slow_hot, so the R1 check passes with a margin of 1.34. The transient at slow_hot peaks at 67.0 mA. |
| Peak drain voltage | 2.60 V at 0.8 V | 2.81 V in `pa_tran` at tt | |

The network is sized for 35 ohm, and an L match (0.92 pF MIM at rf_out beside the 0.15 pF pad, 1.87 nH of series arm in L_s, Q 0.65) brings the 50 ohm load to it. The `pa_tran` figures are from `signoff sim signoff/pa.toml pa_tran --corner tt --at vdrain=0.8` and the `switch_char` figures from the tt run above, both on the schematic.
