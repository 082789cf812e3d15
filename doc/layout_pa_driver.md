# Driver layout

`layout/pa_driver.tcl` draws `pa_driver` of `circuits/pa_driver.spice` with the kit's Magic generators. The block takes the carrier from the input stage through the coupling MIM `Xcc` (20 x 20 um, 0.6 pF), amplifies it in the self-biased gain stage (`XMpa` 40 um, `XMna` 12 um) and drives the last stage `pa_drvlast` through two tapered inverters (`XMp1` 40 um and `XMn1` 36 um, then `XMp2` 224 um and `XMn2` 192 um). The feedback resistor `Xfb` (rhigh, 0.5 x 6 um, 20 kohm) and the transmission gate `XMfbn`/`XMfbp` bias the gain stage at its trip point, `XMoff` holds its input low while the block is disabled, and `XMenp`/`XMenn` make `en_b`. Every device is one generator instance of the schematic's size, with the schematic's finger width (4 um in the gain and first stages, 8 um in the second stage). You build the layout with `make build/layout/pa_driver.gds`, the merged extraction with `make build/reduced/pa_driver.spice`, and you sign the block off with `signoff run signoff/pa_driver.toml`.

## Placement

The block is 64.8 um wide and 28.9 um high, 1,873.6 um2 (`pa_driver.area_um2` of `signoff run signoff/pa_driver.toml`). The signal runs from west to east in the order of the schematic:

1. The coupling MIM stands on the west edge, so its Metal5 bottom plate is the `in` port.
2. The enable inverter, the hold-off device, the transmission gate and the feedback resistor stand in four narrow columns next to the MIM.
3. The gain stage, the first stage and the second stage follow, each inverter in its own column, with the width of the columns growing along the taper.
4. The output strap closes the block on the east edge, which faces `pa_drvlast`.

All transistors sit in two rows, NMOS below and PMOS above, between a `pgnd` rail on the south edge and a `vdd` rail on the north edge. The NMOS and PMOS of each inverter face each other across a 3.4 um gap, with both gate bars on the gap, so each inverter's input is joined in the gap and its drains are collected just above and below it. The short gain-stage and first-stage devices (5.55 um rings) are pushed against the gap, and Metal2 straps over the full width of each ring take their sources to the rails. The gain stage and the first stage stand side by side with the same 4 um fingers and the same orientation. The offset between their trip points, which keeps an idle chain at the rails, then comes from their sizes and not from a gradient across the block. The small enable and feedback devices sit on the rails instead, and their gates reach the gap on Metal2.

## Routing

The signal nodes are routed as follows:

- `y` leaves the MIM's top plate on a TopMetal1 tab 1.9 um wide, which runs over the small devices to a via stack over the gain stage's gate join. An 8 um Metal3 track in the gap takes `y` back west to the Metal2 column that collects the transmission gate and `XMoff`.
- `amp` is the gain stage's two Metal3 drain bands, joined by a 1 um Metal3 strip east of the stage, and one Metal3 track in the gap to the first stage's gate join. The NMOS band reaches west over the feedback resistor's upper head.
- `mid` is built the same way between the first and the second stage.
- `out` is the second stage's two drain bands, each doubled on Metal4 through a Via3 array, and a 3 um strap on Metal3, Metal4 and Metal5 along the east edge.

Each drain band takes its strips through Via2, and each source strip is tied on Metal1 to the device's guard ring. The gain stage's gate join carries the `y` stack, so the top plate reaches the gates through one stack and the gate join alone. `en`, `y` and `en_b` share the gap at the small devices as three Metal3 tracks, and the small devices reach them on Metal2 columns, so no two nets cross on the same metal. `fb` is one Metal2 column between the transmission gate and the resistor, which also runs down to the resistor's lower head.

The Via4 array of the output strap lies beside the Via3 arrays of the drain bands and not on them, as in `pa_drvlast`, where a Via4 array stacked on the bands' Via3 left half of the output unconnected in LVS.

## Rails and substrate

Each rail is 3.35 um of Metal2 with Metal3 and Metal4 of 2.9 um over it, joined by Via2 and Via3 arrays along the whole length of the block. The second stage's rings lie directly on the rails. Its output current peaks at 32 mA at tt (the current into `pa_drvlast`, in a copy of the bench below with a probe on `out`, extracted netlist). The block taps the substrate only through the NMOS guard rings and the resistor's ring, all of them `pgnd`. The PMOS n-wells are tied to `vdd` through the PMOS rings. The n-well of `XMfbp` is joined to the gain stage's across the 0.3 um between them, because NW.b asks 0.62 um between separate wells. No tap is placed at the MIM.

Magic writes rhigh without EXTBlock and without nSD, so the script writes a small GDS cell with both layers over the resistor's poly (grown by 0.18 um, as in the kit's cell) and places it in the block.

| Port | Layer | Place |
|---|---|---|
| in | Metal5 | west edge, the MIM's bottom plate (21.2 um of edge) |
| en | Metal3 | west edge, a 0.5 um track in the gap, under the MIM |
| out | Metal3, with Metal4 and Metal5 over it | east edge, a strap 3 um wide and 20.7 um high |
| vdd | Metal2 to Metal4 | rail along the north edge |
| pgnd | Metal2 to Metal4 | rail along the south edge |

`pa_drvlast` takes its input on Metal3 at its west edge, so its wire can meet the `out` strap at any height within its 20.7 um.

## Extracted capacitance

`make build/reduced/pa_driver.spice` runs `signoff extract signoff/extract/blocks.toml pa_driver` and `layout/reduce.py`, which writes `build/reduced/pa_driver.spice` with the schematic's eleven transistors, the MIM, the resistor and every extracted wiring capacitance (capacitance only). The schematic holds no estimated wire loads, so nothing was removed. `signoff run signoff/pa_driver.toml` reports 202.9 fF of wiring in all (`pa_driver.wiring_fF`). Each net carries in all:

| Net | Extracted wiring | Largest terms |
|---|---|---|
| in | 10.6 fF | 6.3 fF to pgnd, 1.6 fF to y |
| out | 93.3 fF | 43.0 fF to vdd, 39.6 fF to pgnd, 10.7 fF to mid |
| en | 7.3 fF | 3.1 fF to pgnd, 1.5 fF to en_b |
| vdd | 92.4 fF | 43.0 fF to out, 17.2 fF to mid, 14.5 fF to pgnd |
| pgnd | 98.5 fF | 39.6 fF to out, 16.2 fF to mid, 14.5 fF to vdd |
| y | 19.3 fF | 7.3 fF to pgnd, 3.6 fF to vdd, 2.5 fF to fb, 2.1 fF to amp |
| amp | 23.5 fF | 11.0 fF to vdd, 6.7 fF to pgnd, 3.3 fF to mid |
| mid | 47.3 fF | 17.2 fF to vdd, 16.2 fF to pgnd, 10.7 fF to out |

The 19.3 fF on `y` lower the carrier at the gain stage's gates by about 2.5 % against the 0.6 pF MIM and the input of the stage. The 93.3 fF on `out` add under a tenth to the gate capacitance of `pa_drvlast`, which the second stage drives.

## Edge time

The row of the block, `driver_edge_time` in `signoff/pa_driver.toml`, reads `benches/driver_edge.spice`. The bench feeds `vdd` from the board through the 1 nH and 0.1 ohm lead and returns `pgnd` through the 0.2 nH downbonds. It ties `en` to `vdd` and drives `in` from a 1.95 GHz sine of 0.3 V amplitude, referred to `pgnd`, through 200 ohm. That is a little less than the 0.35 V that the input stage gives at slow_cold with -6 dBm of drive. The load is the schematic of `pa_drvlast`, whose output drives 29 pF of coupling in series with the 9 pF switch gate, 2.5 kohm across the gate and 0.3 pF of route, as in the bench of the last stage.

The gain stage biases itself through 20 kohm into the 0.6 pF MIM (12 ns), so the bench measures the last ten carrier cycles after 40 ns. It prints the mean 10 to 90 % rise and fall over those cycles, with the levels taken from the rails (`v(vdd) - v(pgnd)` averaged over the window), the share of the period that `out` spends above mid-swing, and the slower mean edge as `edge_ps`. It stops with an error and prints no figure when `out` does not cross both levels.

The limit is 150 ps. The row of `pa_drvlast` takes input ramps of about 90 to 135 ps at its corners, so a driver edge under 150 ps keeps `pa_drvlast` near the drive it was signed off with. The rising edge is the slower one at every corner.

| Corner | Schematic: rise, fall, time above mid-swing | Extracted: rise (ps) | Extracted: fall (ps) | Extracted: time above mid-swing | edge_ps |
|---|---|---|---|---|---|
| tt | 70.7 ps, 54.1 ps, 55.5 % | 65.8 | 45.4 | 53.5 % | 65.8 |
| slow_hot | 97.5 ps, 76.7 ps, 61.4 % | 86.6 | 61.0 | 54.7 % | 86.6 |
| fast_cold | 53.2 ps, 41.4 ps, 54.5 % | 49.2 | 35.0 | 53.4 % | 49.2 |

The extracted columns come from `signoff run signoff/pa_driver.toml`, on the merged netlist `build/reduced/pa_driver.spice`. The schematic column comes from `signoff sim signoff/pa_driver.toml driver_edge --corner CORNER --schematic`. The extracted edges are faster than the schematic's because the merged netlist sets `pre_layout=0` on every transistor, which takes the allowance for layout in the model (a longer gate overlap) out of the devices, and only Magic's wiring capacitance comes in its place. With `pre_layout=1` put back in a copy of the merged netlist, the extracted edge at tt reads 76.8 ps, 6 ps slower than the schematic's. With the window moved to 80 ns, in a copy of the bench run with `signoff sim` on the extracted netlist, `edge_ps` moved by at most 0.01 ps at every corner (65.844 ps at tt, 86.581 ps at slow_hot and 49.233 ps at fast_cold), so 40 ns is settled.

`signoff run signoff/pa_driver.toml` shows DRC with no violation, LVS matching the 13 devices, 10 nets and 5 ports uniquely, the row met at every corner, and ends in SIGNOFF PASS.

## Failures met while drawing

In the first draw KLayout reported three M2.b notches of 0.025 um, one at each inverter, where the gate join met the PMOS gate bar. The generator's bar carries a 0.2 um Metal2 landing over each finger, which stands 0.045 um out of the bar, and the narrower NMOS's join ended just beside one of them. The script now widens each PMOS bar on Metal2 over its whole length, so the join meets a straight edge.

The smallest device, `XMenn` (0.5 um), is drawn without the generator's drain via, because the generator's Metal2 there comes within 0.11 um of the gate bar. The script draws a Via1 lower on the strip, with Metal2 of 0.2 um that runs west to the `en_b` column.
