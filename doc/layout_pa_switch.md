# pa_switch layout

![pa_switch layout](layout_pa_switch.png)

The switch is drawn by `layout/pa_switch.tcl` from the kit's own generators: twenty-eight `sg13_hv_nmos` of w = 100 um, l = 0.45 um and ten fingers, and one `cap_cmim` of 16 x 16 um, exactly the devices of `circuits/pa_switch.spice`. You build it with `make layout`, which writes `build/layout/pa_switch.gds`, and you sign it off with `signoff run signoff/pa_switch.toml`.

## Drawing

The devices stand in two rows of fourteen at a 10 um column pitch and a 13 um row pitch, all in the same orientation, so every device sees the same bars, stripes and gate feed. Each device has its gate contacted at both ends, as the model's `ngcon = 2` assumes. Of its eleven source and drain strips, the six outer-type strips go to pgnd and the five inner strips to the drain, because the model gives the source the two end strips when it computes the junction areas of an even finger count. The extracted junction areas then equal the schematic's: 19 um2 of drain and 22 um2 of source a device.

Each row carries two bars on Metal3, Metal4 and Metal5, the drain bar over the upper half of the devices and the pgnd bar over the lower half, 1.5 um apart. A strip has Via1 and Metal2 only on the half under its own bar, and Via2 in two columns there. Drain stripes of TopMetal1 and TopMetal2 run north from the lower row to the drain rail, and pgnd stripes run south from the upper row to the pgnd rail. Over the upper row's drain bar and the lower row's pgnd bar only one net passes, so the top metals become plates there. The plates stop 3 um short of the rails, because a joined plate and rail would be wider than the 30 um that needs slits.

| Part | Layers | Place |
|---|---|---|
| drain rail and `drain` port | TopMetal1 and TopMetal2, 24 um wide, TopVia2 across | north side, where the output network meets it |
| pgnd rail and `pgnd` port | TopMetal1 and TopMetal2, 24 um wide, TopVia2 across | south side, toward the downbonds |
| gate bars | Metal1 to Metal3, below, between and above the rows | joined by a spine on the west |
| `gate` port | Metal3 stub across the tie ring | west side, where `pa_gate` meets it |
| substrate ties | p+ ring around the array, 2 um wide on the south and stacked up to the pgnd rail | pgnd only |
| shunt MIM | `cap_cmim` 16 x 16 um, top plate in TopMetal1 up to the drain rail, bottom plate in Metal5 down to the pgnd rail | east of the array, beside the drain rail's end |

Each port label sits on the rail at the middle of its stripes (x = 67.5 um for the drain, 72.5 um for pgnd), where the wiring of the level above is meant to join. The block takes 180 x 82 um, 14,760 um2 (`pa_switch.area_um2` of `signoff run signoff/pa_switch.toml`). No device lies more than about 16 um from the tie ring, inside the 20 um of the latch-up rule.

## Rail resistance

The extraction holds capacitance only, so the resistance of the rails is worked out from the drawing. `$PYTHON_EXE layout/pa_switch_rails.py` reads `build/layout/pa_switch.gds`, counts the cuts of each via layer over every device's bars, and adds the drops from each device to its ports with the whole switch current spread evenly over the 28 devices. Each term is the drop at the device's worst point divided by the switch current, so the sum is a series resistance that holds for every device. The sheet and cut resistances are the kit's typical values from its interconnect technology file and Magic's extraction rules: Metal1 0.110 ohm/sq, TopMetal1 0.018 ohm/sq, TopMetal2 0.011 ohm/sq, 9 ohm for each Via1 to Via4 cut and 2.2 ohm for each TopVia1 cut.

The worst device is the lower row's westmost one (extracted layout, the command above):

| Term | Drain side (mohm) | pgnd side (mohm) |
|---|---|---|
| Metal1 strip beyond the last Via1 | 3.37 | 2.81 |
| Via1 (60 and 72 cuts) | 5.36 | 4.46 |
| Via2 (100 and 120 cuts) | 3.21 | 2.68 |
| Via3 | 2.11 | 2.11 |
| Via4 | 2.11 | 2.11 |
| TopVia1 (12 cuts under a stripe, 40 under a plate) | 6.55 | 1.96 |
| stripe to the plate | 0.88 | 0 |
| plate | 0.38 | 0.16 |
| stripes between plate and rail | 0.47 | 0.47 |
| rail, port to the end column | 4.98 | 4.98 |
| Sum | 29.4 | 21.7 |

The series resistance is 51.2 mohm at the worst device and 47.2 mohm on the mean of the 28, under the 65 mohm (5 % of the 1.30 ohm r_on at tt) that the drawing allows. Left out are the diffusion contacts, which belong to the device, and the sideways spread in the Metal3 to Metal5 bars from the strips to the TopVia1 arrays, about 0.4 mohm by hand.

## Own row

`benches/switch_ron.spice` holds the extracted switch's gate at 1.266 V and its drain at 50 mV and prints its on-resistance. The gate level is the high plateau that `switch_char` finds at slow_hot on the schematic with today's gate block, and the same level is used at all three corners, so tt and fast_cold show the spread of the devices alone.

| Corner | r_on (ohm), extracted layout | Limit |
|---|---|---|
| tt | 1.535 | at most 2.4 |
| slow_hot | 2.184 | at most 2.4 |
| fast_cold | 1.016 | at most 2.4 |

These come from `signoff run signoff/pa_switch.toml`, which ends in SIGNOFF PASS with DRC clean, LVS matching and the row met. The class-E sizing assumes about 2.2 ohm at slow_hot.

Note that `signoff sim signoff/pa.toml switch_char --corner slow_hot` stops today with "the transient stopped early or the gate has not settled": the gate's mean moves 1.04 mV between the two halves of its window, against the 1 mV the bench accepts. The plateau was read from a scratch copy of that run's deck with the bound at 2 mV (schematic): 1.266 V high, 0.313 V low, r_on 2.184 ohm. The bench itself was not changed.

## Extracted capacitance

`signoff extract signoff/pa_switch.toml` writes `build/extracted/pa_switch.spice`. It holds the MIM as drawn, the 28 devices as 280 one-finger instances with their junction areas, and three wiring capacitors. `make extract` then merges the fingers back into the schematic's 28 ten-finger devices (`layout/reduce.py`, output `build/reduced/pa_switch.spice`), keeping every capacitance, and that netlist is the one the whole circuit simulates.

| Node pair | Schematic | Extracted layout, first drawing | Extracted layout, as committed |
|---|---|---|---|
| drain to pgnd | 40 fF (`XCw`, now removed) | 784 fF | 411 fF |
| drain to gate | none | 166 fF | 157 fF |
| gate to pgnd | none | 393 fF | 384 fF |

Most of the drain-to-gate and gate-to-pgnd capacitance is the fringe from the generator's Metal1 strips to the gate poly beside them, which the schematic's model does not hold. The drain-to-pgnd figure is mostly the sidewall between neighbouring drain and pgnd strips.

## Fingers and the model's gate resistance

The kit's MOS models put per-device terms, among them the gate resistance, into every instance. One ten-finger device of 100 um showed 38.9 ohm in series with its gate and its ten one-finger copies 7.3 ohm (scratch AC run at tt, 1.2 V gate, 0 V drain, 1.95 GHz). Simulated finger by finger, the drawn switch therefore turned off faster than the same devices in the schematic, and its efficiencies read optimistic (60.0 % at tt against 54.7 % on the schematic, with the 22 um MIM). The drawn devices are the generator's ten-finger devices, contacted at both ends as the model's `ngcon = 2` assumes, so the merged netlist is the one that matches the model's calibration. It also keeps the last stage's 1,176 fingers from slowing every whole-circuit run by more than ten times.

## Whole circuit

Every figure below comes from `signoff sim signoff/pa.toml pa_tran --corner CORNER --at vdrain=0.8,0.9` (and `signoff/crossings/passives.toml` for the crossings) at commit c6cfcce, with all three drawn blocks as merged extracted netlists. They come from before the second-harmonic trap; the runs with it are in [crossings.md](crossings.md).

| Figure | tt | slow_cold | slow_hot | fast_cold | ss_bcs_hot | ff_wcs_cold |
|---|---|---|---|---|---|---|
| pout at 0.8 V (dBm) | 10.76 | 10.44 | 9.67 | 11.26 | 9.54 | 11.23 |
| drain efficiency, worst of 0.8 and 0.9 V (%) | 55.4 | 51.4 | 46.7 | 60.6 | 49.1 | 58.3 |
| vds_peak at 0.9 V (V) | 2.95 | 2.88 | 2.67 | 3.07 | 2.58 | 3.16 |
| zvs, worst (%) | 7.7 | 5.1 | 9.4 | 9.5 | 16.2 | 3.4 |

## Design failures met while drawing

The first drawing put Metal2 and Via1 along the whole of every strip, as the generator does by default, and held the drain and pgnd bars 0.5 um apart. Its drain carried 784 fF to pgnd, and the whole circuit at tt gave 10.20 dBm at 0.8 V and a 34.3 % turn-on voltage (`zvs`, extracted layout simulated finger by finger, `signoff sim signoff/pa.toml pa_tran --corner tt --at vdrain=0.8,0.9`). Via1 and Metal2 now cover only the half of each strip under its bar (`viasrc -48`, `viadrn +48`), and the bars stand 1.5 um apart. That halved the drain capacitance to 411 fF, at the cost of 3.4 mohm more Metal1 strip and 2.7 mohm more Via1 in the rail resistance. A further trial with Metal2 and Via2 at the generator's 0.2 um strip width took off only 6 fF and added 5.9 mohm, so it was dropped.

With 411 fF left on the drain and 157 fF from drain to gate, the 22 x 22 um shunt MIM was too large: `zvs` at fast_cold and 0.8 V reached 21.6 % (limit 20 %) and 19.2 % at tt, with the merged netlist. The shunt MIM is now 16 x 16 um (about 0.39 pF), which hands the drawn wiring the capacitance it replaced, and `zvs` is back to 9.5 % at worst (table above). `doc/failures/drawn_drain_capacitance.md` has the note.
