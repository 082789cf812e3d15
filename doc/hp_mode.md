# High-power mode

`pa_top_hp` runs the same IP from a 1.5 V drain supply (1.4 to 1.6 V in use, 0.8 to 1.6 V in test) and delivers 15 to 16 dBm into 50 ohm over the corners, about 5 dB above the base mode. It shares the input stage, the first driver stages and the detector's pair and followers with `pa_top`, and has its own blocks where the switch's size or the voltage changes the design. You select the mode by the die's top, not by a pin: both tops have the same ports.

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

| Block | Function | Ground |
|---|---|---|
| `pa_switch_casc` | forty 100 um hv NMOS driven at the gate, forty more stacked above them with their gate held by 15 pF to pgnd and fed from the bias through 1 kohm; the upper devices sit in an isolated p-well (the kit's `isolbox`) with the body on the middle node and the deep n-well on the drain | pgnd |
| `pa_casc_bias` | cross-coupled voltage doubler clocked by the last stage and its local inverse; lv NMOS recharge pair in an isolated p-well on the doubler's own supply, lv PMOS output pair with the n-well on the bias; the supply and the bias are off while `pa_en` is low | pgnd |
| `pa_drvlast_hp` | `pa_drvlast` with three devices a side and seven decoupling devices | pgnd |
| `pa_gate_hp` | `pa_gate` with six coupling MIM (44 pF), a 1.5 times wider clamp and pull-downs | pgnd |
| `pa_outcaps_hp` | the base mode's series and trap capacitors, vdrain decoupling on four hv MOS capacitors and sixteen 70 x 70 um MIM | pgnd |
| `det_peak_hp` | `det_peak` with equal 14 x 14 um divider capacitors, so the readings from 0.8 to 1.6 V fall in the pair's range | vss |

## Cascode bias

The upper device must stand off most of the drain's peak (5.5 V at 1.6 V and fast_cold) with no more than 3.3 V across any two of its terminals, and still conduct with about 1.5 V of gate drive while the stack is on. Its gate therefore sits near 2 V, above both supplies. The doubler's clocks start with the drive, so the bias reaches about 1.8 V within 20 to 30 ns of the drive's arrival, before the network has brought the drain to full swing, and the upper gate follows it through 1 kohm in about 15 ns. With no drive the bias rests one lv threshold below vdd, and while `pa_en` is low the doubler's supply is off and the bias and the upper gate are held at pgnd. The upper gate rides on a share of the drain swing through the upper device's own capacitances, which lifts it to about 2.7 V at the drain's peak and keeps the middle node near 2.9 V at fast_cold and 1.6 V.

Every lv device of the doubler sees at most vdd between any two terminals, its body included: the recharge pair's p-well sits on the doubler's supply and the output pair's n-well on the bias. The row hp_lv_stress reads the pump nodes against the supply, the bias and each other.

## Stack and network

Because the upper device sits in its own p-well, its threshold carries no body effect, the middle node follows the drain to about 2.5 V at tt, and the two devices share the peak about 2.5 to 1.4 V. The p-well to deep n-well junction sees the upper device's drain-source voltage and the deep n-well to substrate junction the drain, both far inside the kit's 12 V. The network is the base mode's 35 ohm match and trap with the feed and series arm of the feed-ratio 0.5 design at 1.5 V. The stack's drain charge is larger than any shunt capacitance that the sizing script places at 35 ohm, so the network was not sized from it; [failures/hp_network_sizing.md](failures/hp_network_sizing.md) has the figures and the item stands in `signoff/pending`.

## Detector

The tester steps the drain supply from 0.8 to 1.6 V in 0.2 V steps and trims once at 1.4 V and 27 C, with its own law (`becsynth/detector_law_hp.csv`, generated from the typical run by `python3 -m becsynth.detlaw --mode hp`). You run the procedure with `python3 -m becsynth.tester --mode hp`. At tt the steps read 0.28 to 0.64 V. The bench starts its first step 80 ns and its trim run 100 ns after the operating point, because the output power drifts for about that long at the slow corners while the bias and the upper gate come up.

## Results

The rows of `signoff/pa_hp.toml`, each at every corner, are in the README's table, from the clean-clone `.ci/run` of commit b0f9d5a (the mode's own blocks as schematics, the drawn shared blocks `pa_input`, `pa_driver` and `det_pair` extracted). The same run's `pa_tran_hp` prints the figures below, which no row holds on its own.

| Figure | tt, 1.5 V | slow_cold, 1.5 V | slow_hot, 1.5 V | fast_cold, 1.6 V |
|---|---|---|---|---|
| Drain peak (V) | 3.76 | 3.95 | 3.58 | 4.15 |
| Lower device's drain-source peak, the middle node (V) | 2.55 | 2.37 | 2.23 | 2.90 |
| Upper device's drain-source peak (V) | 1.23 | 1.62 | 1.39 | 1.27 |
| Lower device's gate-drain peak (V) | 2.13 | 1.96 | 1.82 | 2.48 |
| Upper device's gate-drain and gate-source peaks (V) | 1.27, 1.64 | 1.77, 1.50 | 1.37, 1.49 | 1.37, 1.72 |
| Upper gate, lowest and highest (V) | 1.68, 2.52 | 1.53, 2.23 | 1.60, 2.24 | 1.74, 2.80 |
| Cascode bias, lowest and highest (V) | 1.96, 2.21 | 1.83, 2.04 | 1.85, 2.04 | 2.04, 2.37 |
| Drain at the lower gate's turn-on, share of its peak (%) | 49 | 37 | 43 | 48 |
| vdd and vdrain power (mW) | 38.1, 77.1 | 31.8, 78.3 | 31.5, 69.9 | 44.5, 90.7 |
| Second harmonic (dBc) | -47.5 | -36.6 | -38.0 | -35.2 |

The drain still stands at about two fifths to one half of its peak when the lower gate turns on, so the stack does not switch at zero voltage; the lost charge is the reason why the drain efficiency stops near 50 %. The stress figures are read over a window that ends 90 ns after the operating point, where the stack's peaks at the slow corners still rise by about 0.06 V ([bench_time.md](bench_time.md)).

`make hp-records` on commit 337e9df (its uncommitted changes were documents only), before the drive sense and the offsets of the input stage that stop the chain with the carrier, ran the detector with 10 mismatch samples and 3:1 at eight phases at every corner. The detector's worst error is 0.029, 0.210, 0.182 and 0.209 dB at tt, slow_cold, slow_hot and fast_cold ([detector_hp.md](detector_hp.md)). Into 3:1 at 1.6 V the largest drain-source peak of either device is 3.296 V and the largest gate peak 2.880 V, both at fast_cold and 135 deg, and the lv supplies, inverter outputs and the doubler's terminals stay at or under 1.325 V; no figure that the records read is over its limit. The detector's rectifier, which they do not read, exceeds 1.5 V with `det_en` high, 1.84 V above vss at tt and 1.5 V into 50 ohm (a copy of the `pa_tran_hp` deck of the clean-clone run of commit b0f9d5a with node a saved). The output power then spans 13.2 to 18.4 dBm and the drain efficiency 27.6 to 45.9 % over the phases and corners ([mismatch_hp.md](mismatch_hp.md)). These records and the crossings of `make hp-crossings` ([crossings.md](crossings.md)) were not run again after that change; the carrier stop itself was run at the crossings for both modes.
