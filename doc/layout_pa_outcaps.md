# Output network capacitors layout

`layout/pa_outcaps.tcl` draws `pa_outcaps` of `circuits/pa_outcaps.spice` with the kit's Magic generators. It holds the class-E series capacitor `XCs` (`cap_cmim` of 36 x 36 um, top plate on `drain`), the second-harmonic trap's capacitor `XCt` (`cap_cmim` of 21.65 x 21.65 um, top plate on `rf_out`) and the two `sg13_lv_nmos` decoupling devices `XCd1` and `XCd2` (w = 2000 um, l = 1 um, ng = 200, gate on `vdrain`, drain, source and body on `pgnd`). You build it with `make layout`, which writes `build/layout/pa_outcaps.gds`, merge its extracted fingers with `make extract`, and sign it off with `signoff run signoff/pa_outcaps.toml`.

## Placement

The block is 182.4 um wide and 64.5 um high. The two MIMs stand in a column on the west side, and the four decoupling rows fill the east side, 5.8 um clear of the capacitor plates.

`XCs` sits in the south-west corner, so its top plate reaches the south edge. That edge faces the switch, whose drain rail runs along the north side of `pa_switch`, and the `drain` net is then only the top plate and a short tab. `XCt` sits above `XCs`, 3 um away.

Each decoupling device is drawn as two rows of 100 fingers (139 um long) instead of one 277 um row. The four rows then stand as high as the MIM column, and the block is about as wide as the 180 um switch below it. LVS merges the parallel fingers of both devices, and `layout/reduce.py` hands each schematic device 200 of the 400 drawn fingers. As in `pa_drvlast`, each row has its gate bar at the bottom and its source and drain strips run on Metal1 straight into the guard ring, which is `pgnd`.

Note that the kit's `cap_cmim` generator clamps each side to 30 um. The script raises its limits to 75 um, the side of the kit's largest MIM device (5,625 um2), because `XCs` would otherwise be drawn at 30 x 30 um.

## Routing and rails

The RF nets are the capacitor plates themselves:

- `drain` is the TopMetal1 top plate of `XCs` with a 20 um wide tab to the south edge. No other wire touches it, and no `vdrain` or `pgnd` metal comes within 6.6 um of it.
- `ns` is the Metal5 bottom plate of `XCs`. The level above can join it along the whole 37.2 um of its west edge.
- `rf_out` is the TopMetal1 top plate of `XCt` with a 10 um wide tab to the west edge.
- `trap` is the Metal5 bottom plate of `XCt`, reached on its west edge.

Each decoupling row has a `vdrain` rail on Metal2 and Metal3 below it, carried from its gate bar, and a `pgnd` rail on Metal2 and Metal3 on its upper guard ring. Fourteen Metal4 straps of 4 um at a 10 um pitch cross all four rows, alternately `pgnd` and `vdrain`, and take their own net's row rails through Via3. Two top rails lie over the rows, `vdrain` over the southern half and `pgnd` over the northern half, each on TopMetal1 and TopMetal2 joined by TopVia2 and 28.65 um wide, under the 30 um that needs slits. The two rails run 139 um side by side, so they stand 5.2 um apart, clear of the 5 um that the kit's rule TM2.bR asks beside a TopMetal2 line wider than 5 um over a run of more than 50 um. The space was read off the written GDS. Each strap climbs through Via4, a Metal5 landing and TopVia1 to its own top rail. The rails end at the west end of the rows, away from the plates.

The guard rings of the decoupling rows are the block's only substrate taps, and all of them are `pgnd`. The MIMs have no tap of their own, because no active device lies near them.

| Port | Layer | Place |
|---|---|---|
| drain | TopMetal1 | south edge, on the tab of the series capacitor's top plate |
| ns | Metal5 | west edge of the series capacitor's bottom plate |
| rf_out | TopMetal1 | west edge, on the tab of the trap capacitor's top plate |
| trap | Metal5 | west edge of the trap capacitor's bottom plate |
| vdrain | TopMetal2 over TopMetal1 | east end of the southern top rail |
| pgnd | TopMetal2 over TopMetal1 | east end of the northern top rail |

The block takes 11,765 um2 (`pa_outcaps.area_um2` of `signoff run signoff/pa_outcaps.toml`).

## Extracted capacitance

`make extract` runs `signoff extract signoff/extract/blocks.toml pa_outcaps` and `layout/reduce.py`, which writes `build/reduced/pa_outcaps.spice` with the schematic's four devices and every extracted wiring capacitance. The schematic of `pa_outcaps` holds no estimated wire loads. The table lists the wiring capacitances of the extracted layout, and `signoff run signoff/pa_outcaps.toml` reports 1,147 fF in all (`pa_outcaps.wiring_fF`).

| Between | Extracted |
|---|---|
| drain and pgnd | 4.0 fF |
| drain and ns | 2.8 fF |
| drain and vdrain | 0.7 fF |
| drain and rf_out | 0.7 fF |
| ns and pgnd | 13.5 fF |
| rf_out and pgnd | 2.5 fF |
| rf_out and trap | 1.7 fF |
| trap and pgnd | 5.8 fF |
| vdrain and pgnd | 1,115 fF |

Each port net carries in all:

| Net | Extracted wiring |
|---|---|
| drain | 8.2 fF |
| ns | 16.8 fF |
| rf_out | 4.9 fF |
| trap | 7.9 fF |
| vdrain | 1,116 fF |
| pgnd | 1,140 fF |

The `drain` node carries 8.2 fF, of which 4.0 fF go to `pgnd` and add to the class-E shunt capacitance. That is 1 % of the 411 fF that the drawn switch already puts on the same node. The 2.8 fF between `drain` and `ns` add to the series capacitor, and the `vdrain` to `pgnd` wiring adds to the 49 pF of decoupling.

## Series capacitance

The block's own row, `series_cap` in `signoff/pa_outcaps.toml`, reads `benches/series_cap.spice`. The bench drives `drain` with 1 V of AC at 1.95 GHz, holds `ns` at ground through a 0 V source and ties `rf_out`, `trap` and `pgnd` to ground. It holds `vdrain` at 0.8 V through the 1 nH and 0.1 ohm package lead. The figure is the current into the `ns` source divided by omega, so it counts the MIM and the drawn wiring between `drain` and `ns`, and leaves out each plate's capacitance to `pgnd`.

The limits of 1.70 and 2.18 pF take the sized 1.94 pF through the kit's MIM corners of 10 % either way, with room for the drawn wiring. The slow_hot corner carries the kit's worst-case MIM (cap wcs) and fast_cold its best case (cap bcs).

| Corner | Schematic (pF) | Extracted layout (pF) | Limit (pF) |
|---|---|---|---|
| tt | 1.950 | 1.953 | 1.70 to 2.18 |
| slow_hot | 2.145 | 2.147 | 1.70 to 2.18 |
| fast_cold | 1.755 | 1.758 | 1.70 to 2.18 |

The extracted column comes from `signoff run signoff/pa_outcaps.toml`, which ends in SIGNOFF PASS with DRC clean, LVS matching and the row met at every corner. The schematic column comes from `signoff sim signoff/pa_outcaps.toml series_cap --corner CORNER --schematic`. The kit's model gives the 36 x 36 um MIM 1.950 pF at tt, and the drawn wiring adds 2.8 fF. The bench was checked once with a lone 1.94 pF capacitor in place of the block, in a copy of the tt deck that `signoff run` writes, and it read 1.940 pF.
