# Driver layout

![pa_driver layout](layout_pa_driver.png)

`layout/pa_driver.tcl` draws `pa_driver` of `circuits/pa_driver.spice` with the kit's Magic generators. The block is the two-stage tapered driver between the input stage and the last stage `pa_drvlast`, with the drive sense that sets `hold` when the carrier is missing. The first inverter (`XMp1` 44 um in 11 fingers behind the header `XMp1h` 320 um in 40 fingers, `XMn1` 24 um in 6, and the hold-down `XMn1h` 8 um in 2) drives `mid`, and the second (`XMp2` 224 um in 28 fingers, `XMn2` 192 um in 24) drives `out`. In the drive sense, the replica inverter is `XMps` 3 um and `XMns` 6 um in 2 fingers, and the timers' reset devices `XMtan` and `XMtbn` are 2 um each. Every transistor is one generator instance of the schematic's size and finger width. Each timer resistor (`Xrta`, `Xrtb`, rppd 0.5 x 25 um, 13 kohm) is a single bar, and the hold resistor `Xrh` (rhigh 0.5 x 30 um) is drawn as two 15 um bars in series. You build the layout with `make build/layout/pa_driver.gds`, the merged extraction with `make build/reduced/pa_driver.spice`, and you sign the block off with `signoff run signoff/pa_driver.toml`.

## Placement

The block is 70.48 um wide and 28.9 um high, 2,036.9 um2 (`pa_driver.area_um2` of `signoff run signoff/pa_driver.toml`). The signal runs from west to east. `in` enters on the west edge, the drive sense takes the west 32 um, the header stands in a column of its own, the two stages follow, and the output strap closes the block on the east edge, which faces `pa_drvlast`. A `pgnd` rail runs along the south edge and a `vdd` rail along the north edge over the whole width.

The drive sense stands in twelve columns, which hold in signal order the replica inverter, the `sense_b` inverter, the two timer inverters, the two halves of the trip gate, `XMhs`, the `h_b` inverter, the two halves of the NAND, and the buffers `b2` and `hold`. Each column has its NMOS on the `pgnd` rail and its PMOS on the `vdd` rail, with both gate bars facing the gap between them, 9.4 to 17.4 um high. The first column is as wide as the two fingers of `XMns`. The resistors lie in that gap, turned to run west to east. `Xrta` and `Xrtb` share one ring of two 25 um bars under most of the sense's width, `Xrta` under the `ta` track and `Xrtb` under the `tb_s` track, and `Xrh` lies above them. The three MIMs (`Xcta` and `Xctb` 4 x 4 um, `Xch` 4.5 x 4.5 um) lie over the `pgnd` rail at the south-west corner, above the NMOS.

The header `XMp1h` is turned so that its 40 fingers run west to east in a column 9.55 um wide and 21.4 um high between the sense and the first stage. Its gate bar faces the sense and its ring's top lies on the `vdd` rail. The first stage's devices are pushed against the 3.4 um gap between the rows, `XMn1` and `XMn1h` below it and `XMp1` above it. `XMn1` and `XMn1h` side by side take about the width of `XMp1`, and the `mid` column stands just east of both. The second stage's 9.55 um rings set the height of the rows and lie directly on the rails.

Every transistor and resistor has its own guard ring, p+ to `pgnd` around the NMOS and the resistors, n+ to `vdd` around the PMOS. The n-wells of the sense's PMOS, the header and `XMp1` are joined.

## Routing

Each net takes the following route.

- `in` is a Metal3 track 0.7 um wide across the sense gap from the west edge, which meets the replica's gate join. A Metal4 bridge takes it over the header to the first stage's 1 um gap track and gate join.
- `p1` leaves the header's drains on a Metal3 band over the west halves of the strips, and a Metal4 bridge 1.61 um wide takes it over the header's source band to a Metal3 band over the upper halves of the strips of `XMp1`. That band and the `mid` band below it, both wider than 0.39 um and side by side for 6.1 um, stand 0.29 um apart, clear of the 0.24 um of the kit's rule M3.e; the space was read off the written GDS. The header's sources reach the `vdd` rail through a Metal3 band over the east halves of their strips, and they are tied to the ring as well.
- `mid` is the first stage's NMOS band, which also takes the drains of `XMn1h`, and the PMOS band over the lower halves of the strips of `XMp1`, joined by a 1 um Metal3 column east of the stage. One Metal3 track in the gap takes it to the second stage's gate join. It carries a label in the top cell, so a bench can probe it as `v(xdut.mid)`.
- `out` is the second stage's two drain bands, each doubled on Metal4 through a Via3 array, and a 3 um strap on Metal3, Metal4 and Metal5 along the east edge.
- `hold` leaves the drain band of `XMi3n` on a 0.5 um Metal3 track just above the `pgnd` rail, which runs east under the header and both stages to the east edge. The drain band of `XMi3p` runs east into a Metal3 line over the header's widened gate bar, which joins the same track. The gate of `XMn1h` reaches the track through a Metal4 riser.
- The nets of the drive sense each run on a Metal3 track across the gap. Gate bars are joined across the gap on Metal2 and drains rise on Metal4, so both cross the other tracks. The tracks of `ta`, `tb` and `h` start on the west pads of their bars, and those of `ta_s` and `tb_s` run east to the timers' east pads. Where a track lies one row off its bar, as for `tb` and `ta_s`, the pad reaches it on Metal2. The two bars of `Xrh` are joined at their east ends on Metal1 and Metal2. Each MIM's top plate reaches its track through a TopMetal1 tab and a stack down to Metal3. `a1` and `c1` join their two devices on short Metal3 links inside the rows, and the second drain of `XMns` meets its first on a Metal3 link at the foot of the strips.

`p1`, `ta`, `tb`, `h`, `sense` and `trip_b` are labelled in the top cell as well.

The Via4 array of the output strap lies beside the Via3 arrays of the drain bands and not on them, as in `pa_drvlast`, where a Via4 array stacked on the bands' Via3 left half of the output unconnected in LVS. The 0.5 um NMOS `XMhin` is drawn without the generator's drain via, because the generator's Metal2 there would come too close to its gate bar, and the script places its own Via1 at the lower end of the strip. The single finger of `XMps` leaves its n-well 0.19 um short of the n-well of `XMsbp`, which NW.b does not allow, so the script paints n-well across the space between them.

## Rails and substrate

Each rail is 3.35 um of Metal2 with Metal3 and Metal4 of 2.9 um over it, joined by Via2 and Via3 arrays along the whole length of the block. The MIMs' bottom plates sit on the `pgnd` rail through Via4. The block taps the substrate only through the NMOS and resistor rings, which are `pgnd`. The resistor rings reach the NMOS rings through Metal1 bridges.

Magic's GDS output has no EXTBlock over rppd and rhigh and no nSD over rhigh. The script therefore writes a small cell with these rectangles (each resistor's poly grown by 0.18 um, one rectangle for each ring of bars), reads it after `gds readonly true` and places it at the origin, so that `gds write` copies it unchanged into `pa_driver.gds`. The rectangles follow the resistor positions in the script, so you must keep them together if you move a resistor.

## Ports

| Port | Layer | Place |
|---|---|---|
| in | Metal3 | west edge, a 0.7 um track 14.86 to 15.56 um above the south edge |
| out | Metal3, with Metal4 and Metal5 over it | east edge, a strap 3 um wide from 4.1 to 24.8 um |
| hold | Metal3 | east edge, a 0.5 um track 3.25 to 3.75 um above the south edge, below the `out` strap |
| vdd | Metal2 to Metal4 | rail along the north edge |
| pgnd | Metal2 to Metal4 | rail along the south edge |

`pa_input` drives `in` at the west edge. `pa_drvlast` takes its input on Metal3 at its west edge, so its wire can meet the `out` strap at any height within its 20.7 um. `hold` leaves at the foot of the east edge, on the side of `pa_gate`, which takes it for its reference enable and its pull-downs. The level above routes it past `pa_drvlast`.

## Extracted capacitance

`make build/reduced/pa_driver.spice` runs `signoff extract signoff/extract/blocks.toml pa_driver` and `layout/reduce.py`, which writes `build/reduced/pa_driver.spice` with the schematic's 29 transistors, the resistor bars and MIMs as extracted, and every extracted wiring capacitance (capacitance only). The schematic holds no estimated wire loads, so nothing was removed. `signoff run signoff/pa_driver.toml` reports 350.5 fF of wiring in all (`pa_driver.wiring_fF`). The table gives each net's total in the merged netlist of the same layout and its largest terms.

| Net | Extracted wiring | Largest terms |
|---|---|---|
| in | 18.5 fF | 4.6 fF to pgnd, 3.6 fF to vdd, 2.0 fF to mid |
| mid | 48.9 fF | 17.2 fF to pgnd, 10.5 fF to out, 10.1 fF to vdd, 8.1 fF to p1 |
| out | 94.9 fF | 43.0 fF to vdd, 38.6 fF to pgnd, 10.5 fF to mid |
| p1 | 78.5 fF | 60.0 fF to vdd, 8.4 fF to hold, 8.1 fF to mid |
| hold | 49.7 fF | 20.3 fF to vdd, 14.8 fF to pgnd, 8.4 fF to p1 |
| vdd | 165.1 fF | 60.0 fF to p1, 43.0 fF to out, 20.3 fF to hold |
| pgnd | 126.9 fF | 38.6 fF to out, 17.2 fF to mid, 14.8 fF to hold |
| sense | 12.7 fF | 5.4 fF to pgnd, 2.1 fF to sense_b, 1.8 fF to vdd |
| sense_b | 7.2 fF | 2.1 fF to sense, 1.7 fF to pgnd, 1.1 fF to vdd |
| ta | 9.2 fF | 3.6 fF to pgnd, 1.7 fF to tb, 0.9 fF to sense |
| tb | 9.4 fF | 3.8 fF to pgnd, 1.7 fF to ta, 1.0 fF to trip_b |
| ta_s | 5.5 fF | 1.5 fF to in, 0.7 fF to tb_s, 0.6 fF to sense_b |
| tb_s | 4.7 fF | 0.7 fF to ta_s, 0.6 fF to pgnd, 0.5 fF to b1 |
| trip_b | 10.1 fF | 3.0 fF to pgnd, 1.5 fF to h, 1.1 fF to vdd |
| h | 10.9 fF | 3.3 fF to pgnd, 1.5 fF to trip_b, 1.5 fF to in |
| h_b | 6.4 fF | 1.7 fF to pgnd, 1.3 fF to b1, 0.9 fF to trip_b |
| b1 | 9.4 fF | 2.9 fF to vdd, 1.7 fF to pgnd, 1.3 fF to b2 |
| b2 | 14.6 fF | 5.7 fF to vdd, 4.1 fF to pgnd, 2.3 fF to hold |

`a1` and `c1` carry 2.1 fF or less each. `ta_s` and `tb_s` carry more than the other small nets because their tracks run east to the timers' east pads, but they lie between the charging PMOS and the resistor, not on the timer node. Magic extracts the bodies of the four resistor bars as floating nodes of 2.5 to 4.4 fF each, which `signoff extract` ties to ground through 1e15 ohm. The 94.9 fF on `out` add under a tenth to the roughly 1 pF of gate capacitance of `pa_drvlast`, which the second stage drives. The 60.0 fF from `p1` to `vdd` lie across the header, between its drain and source bands. The 9.2 and 9.4 fF on the timer nodes come on top of their 24 fF MIMs, and the 10.9 fF on `h` on top of its 30 fF MIM, 36 to 39 % more than each MIM alone. The timers should therefore trip, and `h` release, later on the extracted layout than on the schematic, and no run of this block measures by how much.

The two bars of `Xrh` in series carry two more contact heads than one 30 um bar would, which adds 0.4 % to its resistance. LVS merges them and compares `Xrh` at its full length. `Xrta` and `Xrtb` are single bars and match the schematic directly.

## Edge time

The row of the block, `driver_edge_time` in `signoff/pa_driver.toml`, reads `benches/driver_edge.spice`. The bench feeds `vdd` from the board through the 1 nH and 0.1 ohm lead and returns `pgnd` through the 0.2 nH downbonds. It drives `in` through 200 ohm from a 1.95 GHz trapezoid from 0 to `vdd`, referred to `pgnd`, with 125 ps ramps (100 ps from 10 to 90 %). Those are the slowest edges that `pa_input` gives, at -6 dBm and slow_cold. The load is the schematic of `pa_drvlast`, whose output drives 29 pF of coupling in series with the 9 pF switch gate, 2.5 kohm across the gate and 0.3 pF of route, as in the bench of the last stage. `hold` is left to the block's own drive sense.

The run lasts 20 ns, and the bench measures its last ten carrier cycles. The drive starts 0.15 of a period early against that window. The bench prints the mean 10 to 90 % rise and fall over the window, with the levels taken from the rails (`v(vdd) - v(pgnd)` averaged over the window), the share of the period that `out` spends above mid-swing, and the slower mean edge as `edge_ps`. It stops with an error and prints no figure when `out` does not cross both levels, which it could not do with `hold` high in the window.

The limit is 150 ps. The row of `pa_drvlast` takes input ramps of about 90 to 135 ps at its corners, so a driver edge under 150 ps keeps `pa_drvlast` near the drive it was signed off with. The rising edge is the slower one at every corner.

| Corner | Schematic: rise, fall, time above mid-swing | Extracted: rise (ps) | Extracted: fall (ps) | Extracted: time above mid-swing | edge_ps |
|---|---|---|---|---|---|
| tt | 76.9 ps, 56.2 ps, 50.3 % | 70.2 | 47.3 | 49.2 % | 70.2 |
| slow_hot | 99.6 ps, 73.6 ps, 52.2 % | 90.2 | 62.3 | 49.2 % | 90.2 |
| fast_cold | 59.7 ps, 43.9 ps, 49.5 % | 53.7 | 37.1 | 48.8 % | 53.7 |

The extracted columns come from `signoff run signoff/pa_driver.toml`, on the merged netlist `build/reduced/pa_driver.spice`. The schematic column comes from `signoff sim signoff/pa_driver.toml driver_edge --corner CORNER --schematic`. The extracted edges are faster than the schematic's because the merged netlist sets `pre_layout=0` on every transistor, which takes the model's allowance for layout (a longer gate overlap) out of the devices, and only Magic's wiring capacitance comes in its place.

`signoff run signoff/pa_driver.toml` shows DRC with no violation, LVS matching the 35 devices and 5 ports, the row met at every corner, and ends in SIGNOFF PASS. The row does not exercise the drive sense itself. Its trip and release on the extracted layout, after the carrier stops and when it returns, were not simulated for this block.
