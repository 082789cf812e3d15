# Driver layout

`layout/pa_driver.tcl` draws `pa_driver` of `circuits/pa_driver.spice` with the kit's Magic generators. The block is the two-stage tapered driver between the input stage and the last stage `pa_drvlast`. The first inverter (`XMp1` 40 um in 10 fingers, `XMn1` 36 um in 9) drives `mid`, and the second (`XMp2` 224 um in 28 fingers, `XMn2` 192 um in 24) drives `out`. Every device is one generator instance of the schematic's size and finger width (4 um in the first stage, 8 um in the second). You build the layout with `make build/layout/pa_driver.gds`, the merged extraction with `make build/reduced/pa_driver.spice`, and you sign the block off with `signoff run signoff/pa_driver.toml`.

## Placement

The block is 27.9 um wide and 28.9 um high, 806.9 um2 (`pa_driver.area_um2` of `signoff run signoff/pa_driver.toml`). The signal runs from west to east: `in` enters on the west edge, the first stage stands next to it, the second stage follows, and the output strap closes the block on the east edge, which faces `pa_drvlast`.

Both inverters sit in two rows, NMOS below and PMOS above, between a `pgnd` rail on the south edge and a `vdd` rail on the north edge. The NMOS and PMOS of each inverter face each other across a 3.4 um gap with both gate bars on the gap, so each inverter's input is joined in the gap and its drains are collected just above and below it. The second stage's 9.55 um rings set the height of the rows and lie directly on the rails. The first stage's shorter rings (5.55 um) are pushed against the gap, and Metal2 straps over the full width of each ring take their sources to the rails. The first PMOS n-well ends 0.74 um from the west edge.

## Routing

The nets are routed as follows:

- `in` is one Metal3 track, 1 um wide, in the gap from the west edge to the first stage's gate join, which it reaches through a Via2 array.
- `mid` is the first stage's two Metal3 drain bands, joined by a 1 um Metal3 column east of the stage, and one Metal3 track in the gap to the second stage's gate join. It carries a label in the top cell, so a bench can probe it as `v(xdut.mid)`.
- `out` is the second stage's two drain bands, each doubled on Metal4 through a Via3 array, and a 3 um strap on Metal3, Metal4 and Metal5 along the east edge.

Each drain band takes its strips through Via2, and each source strip is tied on Metal1 to the device's guard ring. Each PMOS gate bar is widened on Metal2 over its whole length, so the gate join meets a straight edge. The generator's bar carries a 0.2 um landing over each finger, and a join that ended beside one of them left an M2.b notch of 0.025 um in an earlier draw.

The Via4 array of the output strap lies beside the Via3 arrays of the drain bands and not on them, as in `pa_drvlast`, where a Via4 array stacked on the bands' Via3 left half of the output unconnected in LVS.

## Rails and substrate

Each rail is 3.35 um of Metal2 with Metal3 and Metal4 of 2.9 um over it, joined by Via2 and Via3 arrays along the whole length of the block. The second stage's output current peaks at 32.0 mA at tt (the current into `pa_drvlast`, in a copy of the bench below with a probe on `out`, run with `signoff sim` on the extracted netlist). The block taps the substrate only through the NMOS guard rings, which are `pgnd`. The PMOS n-wells are tied to `vdd` through the PMOS rings.

| Port | Layer | Place |
|---|---|---|
| in | Metal3 | west edge, a 1 um track in the gap, 13.9 to 14.9 um above the south edge |
| out | Metal3, with Metal4 and Metal5 over it | east edge, a strap 3 um wide and 20.7 um high |
| vdd | Metal2 to Metal4 | rail along the north edge |
| pgnd | Metal2 to Metal4 | rail along the south edge |

`pa_input` drives `in`, and its wire can meet the track anywhere along the west edge of the gap. `pa_drvlast` takes its input on Metal3 at its west edge, so its wire can meet the `out` strap at any height within its 20.7 um.

## Extracted capacitance

`make build/reduced/pa_driver.spice` runs `signoff extract signoff/extract/blocks.toml pa_driver` and `layout/reduce.py`, which writes `build/reduced/pa_driver.spice` with the schematic's four transistors and every extracted wiring capacitance (capacitance only). The schematic holds no estimated wire loads, so nothing was removed. `signoff run signoff/pa_driver.toml` reports 140.8 fF of wiring in all (`pa_driver.wiring_fF`). Each net of the merged netlist carries in all:

| Net | Extracted wiring | Largest terms |
|---|---|---|
| in | 8.3 fF | 3.0 fF to pgnd, 2.7 fF to mid, 2.6 fF to vdd |
| mid | 47.1 fF | 17.1 fF to vdd, 16.5 fF to pgnd, 10.7 fF to out |
| out | 93.3 fF | 43.0 fF to vdd, 39.6 fF to pgnd, 10.7 fF to mid |
| vdd | 68.2 fF | 43.0 fF to out, 17.1 fF to mid, 5.6 fF to pgnd |
| pgnd | 64.7 fF | 39.6 fF to out, 16.5 fF to mid, 5.6 fF to vdd |

The 93.3 fF on `out` add under a tenth to the roughly 1 pF of gate capacitance of `pa_drvlast`, which the second stage drives.

## Edge time

The row of the block, `driver_edge_time` in `signoff/pa_driver.toml`, reads `benches/driver_edge.spice`. The bench feeds `vdd` from the board through the 1 nH and 0.1 ohm lead and returns `pgnd` through the 0.2 nH downbonds. It drives `in` through 200 ohm from a 1.95 GHz trapezoid from 0 to `vdd`, referred to `pgnd`, with 125 ps ramps (100 ps from 10 to 90 %). Those are the slowest edges that `pa_input` gives, at -6 dBm and slow_cold. The load is the schematic of `pa_drvlast`, whose output drives 29 pF of coupling in series with the 9 pF switch gate, 2.5 kohm across the gate and 0.3 pF of route, as in the bench of the last stage.

The run lasts 20 ns, and the bench measures its last ten carrier cycles. The drive starts 0.15 of a period early against that window, so every output edge lies at least 50 ps inside it at each corner. The bench prints the mean 10 to 90 % rise and fall over the window, with the levels taken from the rails (`v(vdd) - v(pgnd)` averaged over the window), the share of the period that `out` spends above mid-swing, and the slower mean edge as `edge_ps`. It stops with an error and prints no figure when `out` does not cross both levels.

The limit is 150 ps. The row of `pa_drvlast` takes input ramps of about 90 to 135 ps at its corners, so a driver edge under 150 ps keeps `pa_drvlast` near the drive it was signed off with. The rising edge is the slower one at every corner.

| Corner | Schematic: rise, fall, time above mid-swing | Extracted: rise (ps) | Extracted: fall (ps) | Extracted: time above mid-swing | edge_ps |
|---|---|---|---|---|---|
| tt | 70.0 ps, 54.8 ps, 54.3 % | 65.4 | 46.0 | 52.3 % | 65.4 |
| slow_hot | 91.0 ps, 71.2 ps, 57.2 % | 84.4 | 60.3 | 53.2 % | 84.4 |
| fast_cold | 53.8 ps, 42.9 ps, 52.5 % | 49.5 | 36.0 | 51.4 % | 49.5 |

The extracted columns come from `signoff run signoff/pa_driver.toml`, on the merged netlist `build/reduced/pa_driver.spice`. The schematic column comes from `signoff sim signoff/pa_driver.toml driver_edge --corner CORNER --schematic`. The extracted edges are faster than the schematic's because the merged netlist sets `pre_layout=0` on every transistor, which takes the model's allowance for layout (a longer gate overlap) out of the devices, and only Magic's wiring capacitance comes in its place. With `pre_layout=1` put back in a copy of the merged netlist, the extracted edge at tt reads 74.8 ps, 4.8 ps slower than the schematic's. With the run lengthened to 40 ns and the window moved to its last ten cycles, in a copy of the bench run with `signoff sim` on the extracted netlist, `edge_ps` moved by at most 0.03 ps (65.384 ps at tt, 84.438 ps at slow_hot and 49.538 ps at fast_cold), so 20 ns is settled.

`signoff run signoff/pa_driver.toml` shows DRC with no violation, LVS matching the 4 devices, 5 nets and 4 ports uniquely, the row met at every corner, and ends in SIGNOFF PASS.
