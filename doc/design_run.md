# Design run

The switch and the load network come from one run of the sizing script, fed with switch figures from the `switch_char` bench. You can repeat it with `make sizing`, which writes `build/sizing.json`.

## Switch figures

`signoff sim signoff/pa.toml switch_char --corner tt` and `--corner slow_hot` simulate the switch cell (twenty-four sg13_hv_nmos of 100 um, l = 0.45 um, with its MIM share) with a 1.4 V gate for r_on and saturation current, and with a 0.25 V gate for the cell's shunt capacitance at 1 V.

| Figure | tt | slow_hot |
|---|---|---|
| r_on | 1.46 ohm | 2.05 ohm |
| Saturation current at 2 V | 213 mA | 152 mA |
| Cell shunt capacitance at 1 V | 1.74 pF | 1.83 pF |

The device's own share of the shunt capacitance is about 1.0 pF (0.42 fF/um at 1 V), and the MIM and the wire load give the rest.

## Sizing run

```
python3 -m becsynth.classe design --frequency 1.95e9 --vdc 0.8 --load 35 \
    --r-on 1.46 --c-oss 1.0e-12 --l-gnd 0.2e-9 --q-ind 15 --loaded-q 1.2 \
    --feed-ratio 0.75 --isat 0.152
```

| Output | Script | Netlist | Reason for a difference |
|---|---|---|---|
| C total | 1.920 pF | 1.74 pF small-signal at 1 V | |
| C_mim | 0.92 pF | 0.73 pF (`pa_switch` XCsh) | With real gate edges the switch turns off later than the script's ideal switch. A sweep of the MIM with a pulsed gate on the 1.8 mm cut gave a turn-on voltage of 3 % of the peak with 0.2 pF less than the script, and 14 % with the script's value. |
| L_feed | 2.14 nH | 2.14 nH (`pa_top` Xfeed) | |
| L_s | 4.31 nH plus 1.87 nH of match arm | 6.4 nH (`pa_top` Xseries) | Kept from the sizing of the 1.2 mm cut (X = 13.5 ohm). The 0.2 nH difference moves the turn-on voltage by less than the corners do. |
| C_s | 1.94 pF | 1.94 pF (`pa_outcaps` XCs) | |
| P_out | 11.50 dBm | 10.87 dBm in `pa_tran` at tt | The script's switch is ideal apart from r_on. The transistor's turn-off edge and the match's Q 15 loss take the rest. |
| Drain efficiency | 67.0 % | 52.1 % in `pa_tran` at tt | As above. |
| Peak switch current | 79 mA | | Below the 152 mA saturation current at slow_hot, so the R1 check passes. |
| Peak drain voltage | 2.61 V at 0.8 V | 2.81 V in `pa_tran` at tt | |

The network is sized for 35 ohm, and an L match (0.92 pF MIM at rf_out beside the 0.15 pF pad, 1.87 nH of series arm in L_s, Q 0.65) brings the 50 ohm load to it. The netlist figures are from `signoff sim signoff/pa.toml pa_tran --corner tt --at vdrain=0.8` on the schematic.
