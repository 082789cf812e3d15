# Gate-drain voltage into a 3:1 load

Into a 3:1 mismatch the switch's drain swings further than into 50 ohm. At fast_cold and 0.9 V, with the load at 180 deg (16.7 ohm), the drain-source peak reached 3.70 V and the gate-drain peak 3.38 V, above the 3.3 V maximum gate voltage that the process specification gives the hv NMOS. At 135 deg the figures were 3.61 V and 3.30 V. The drain-source peak stays well under the 5.3 V breakdown, so the gate oxide is the device's tightest rating there.

## Cause

The drain dips to -0.54 V before turn-on at 180 deg, and the falling drain pulls the gate down through the switch's gate-drain capacitance. The restorer in `pa_gate` pins the lowest point of the gate waveform, which is that dip, at its low level of about 0.2 V. At the drain's peak the gate then stands only 0.32 V above pgnd.

## Attempts

Each run below is `pa_tran` at fast_cold and 0.9 V into 3:1 at 180 deg, with `pa_switch`, `pa_drvlast` and `det_pair` extracted and the driver's new gain stage in place. The decks are those that `signoff sim signoff/pa.toml pa_tran` wrote at commit 83a7294, run again with `pa_gate` changed as the table says. The slow_hot column is the output power at 0.8 V with -6 dBm of drive, and ff_wcs_cold is fast and cold with worst-case passives at 0.9 V and 50 ohm.

| Change to `pa_gate` | Gate-drain peak (V) | Gate low level (V) | Gate high level at ff_wcs_cold (V) | slow_hot, -6 dBm (dBm) |
|---|---|---|---|---|
| none | 3.398 | 0.205 | | 9.49 |
| reference ratio 1.222 to 1.45 | 3.273 | 0.290 | 1.55 (fast_cold, 3:1) | 9.92 |
| clamp as a 480 um hv NMOS, ratio 1.6 | 3.486 | 0.129 | | 7.89 |
| clamp behind a 320 um hv NMOS with its gate on vdd, ratio 1.6 | 3.286 | 0.283 | | 9.22 |
| coupling from 88 to 29 pF, ratio 1.6 | 3.123 | 0.339 | 1.475 | 9.83 |
| coupling from 88 to 29 pF, ratio 1.54, reference fed through 2.2 kohm onto 1.5 pF | 3.101 | 0.349 | 1.486 | 9.90 |

A higher reference ratio alone lifts the low level, but the high level follows it and passes 1.5 V at the fast corners. The clamp is an lv NMOS whose source is the gate, so the high level is its source-to-bulk voltage, and the project holds it to 1.5 V. An hv clamp needs far more gate-source voltage than the reference can give from a 1.14 V supply, and an hv device in series with the lv clamp protects it but takes its own drop out of the low level, which costs 0.7 dB at slow_hot.

## Fix

The coupling capacitor went from twelve 70 um MIM units (88 pF) to four (29 pF), and the reference ratio from 1.222 to 1.54. The divider of the coupling capacitor with the switch's gate now takes about 0.12 V off the swing, so the low level rises to about 0.35 V while the high level stays under the clamp's 1.5 V. The switch is still off at that low level at every corner, and the higher gate helps the output power at slow_hot. The smaller capacitor also lightens the last stage's load, and the low level settles about three times faster. The same change feeds the reference through 2.2 kohm onto 1.5 pF in place of 4.4 kohm onto 3 pF, which brings the output within 0.03 dB of its settled value 38 ns after the drive arrives at slow_cold, against 88 ns before.

The rows mismatch_vds_peak, mismatch_vgd_peak, mismatch_vgs_peak, mismatch_lv_supply_stress and mismatch_lv_drain_source_stress in `signoff/pa.toml` hold 3:1 at 135, 180 and 225 deg at fast_cold, and `make mismatch` writes all eight phases at every corner into `doc/mismatch.md`.
