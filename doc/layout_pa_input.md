# Input stage layout

![pa_input layout](layout_pa_input.png)

`layout/pa_input.tcl` draws `pa_input` from the kit's Magic generators, one generator instance for each device of `circuits/pa_input.spice`. These are the 50 ohm termination `Xterm` (rppd, w = 20 um, l = 3.6 um), the 1.5 pF coupling MIM `Xcin` (cap_cmim, 32 x 32 um), the inverter `XMp` and `XMn` (sg13_lv, l = 0.13 um, 9 and 4 fingers of 4 um), the 20 kohm feedback resistor `Xfb` (rhigh, w = 0.5 um, l = 6 um), the feedback switch `XMfbn` and `XMfbp`, the enable inverter `XMenn` and `XMenp` and the input hold-down `XMoff`. You build it with `make build/layout/pa_input.gds`, which writes `build/layout/pa_input.gds`, and `make build/reduced/pa_input.spice` extracts it and merges the inverter's fingers into the schematic's devices. `make layout-png` draws the picture above.

## Placement

The MIM takes the left of the block and the termination lies under it. The MIM's bottom plate is the rf_in node itself, so the termination's rf_in end rises to the plate through a via stack along its whole 20 um contact, and its vss end is tied to its guard ring and the vss rail along the same width. The rf_in port is on the bottom plate at the left edge, directly above the termination.

The transistors stand to the right of the MIM in two tiers that share one vdd rail. The lower tier holds the inverter with its PMOS above its NMOS, and the feedback resistor to its right. The upper tier is mirrored about the vdd rail and holds the feedback switch, the enable inverter and the input hold-down. Every transistor has its own guard ring, p+ to vss around the NMOS and the two resistors, n+ to vdd around the PMOS. The n-wells of the feedback switch and the inverter are joined across the vdd rail.

The block is 45.93 um wide and 33.80 um high, 1,552.4 um2 (`pa_input.area_um2` of `signoff run signoff/pa_input.toml`). The MIM with its bottom plate takes 1,102 um2 of this.

| Port | Layer | Place |
|---|---|---|
| rf_in | Metal5 | left edge, the MIM's bottom plate over the termination |
| en | Metal4 | top edge, above the input hold-down |
| out | Metal4 | right edge, the PMOS drain band of the inverter, 3.55 um wide |
| vdd | Metal3 | right end of the rail between the tiers |
| vss | Metal3 | left end of the rail along the bottom edge |

## Routing

The top plate of the MIM (TopMetal1) reaches past the MIM's right edge at the height of each tier's gap, and a stack of TopVia1 and Via4 to Via3 takes it down to a Metal3 track. In the lower tier this track runs a few micrometres to the inverter's joined gate bars. In the upper tier it feeds the x side of the feedback switch and the drain of the hold-down. The x path from the bottom plate to the inverter's gates is therefore the MIM itself, the TopMetal1 stub and the via stack.

The inverter's drains rise through Via2 to a Metal3 band over each device, doubled on Metal4. The two bands are joined by a vertical strap beside the NMOS, outside the gap, so out does not cross the x track. The PMOS band continues to the right edge as the out port, and the NMOS band ends on the bottom contact of the feedback resistor. The resistor's top contact (fb) rises on a Metal5 strap over the out band and the vdd rail to the feedback switch in the upper tier.

The en track and the en_b track run in the upper tier's gap only. en leaves on Metal4 straight up to the top edge. The enable inverter's drains join on Metal2 and reach en_b, which drives the hold-down and the PMOS of the feedback switch.

The vss rail runs along the whole bottom edge on Metal2 and Metal3 and carries the guard rings of the termination, the NMOS of the inverter and the feedback resistor. A second vss rail closes the upper tier and is tied to the bottom one by a Metal2 strap under the x stacks. The vdd rail between the tiers is 1.6 um wide on Metal2 and doubled on Metal3. The stage draws 0.22 to 0.76 mA from vdd at its bias point over the three corners (operating point of the `input_match` deck with its supply current printed, extracted layout, from a scratch copy of the deck that is not kept), so the rails are far from any current limit.

## Extracted capacitance

`make build/reduced/pa_input.spice` runs `signoff extract signoff/extract/blocks.toml pa_input`, which writes `build/extracted/pa_input.spice`. Its wiring capacitance is 80.7 fF in all, which is also the figure `pa_input.wiring_fF` of `signoff run signoff/pa_input.toml`. The table lists each net's total and its largest terms (capacitance only, extracted layout).

| Net | Total (fF) | Largest terms (fF) |
|---|---|---|
| rf_in | 25.4 | 19.3 to vss, 3.4 to x, 2.5 to the termination's body |
| x | 23.2 | 10.4 to vss, 3.4 to rf_in, 3.3 to vdd, 2.3 to out |
| out | 17.8 | 7.6 to vdd, 7.1 to vss, 2.3 to x, 0.6 to fb |
| vdd | 14.8 | 7.6 to out, 3.3 to x, 1.8 to vss |
| vss | 53.2 | 19.3 to rf_in, 10.4 to x, 8.4 to the termination's body, 7.1 to out |
| en | 5.1 | 1.7 to x, 1.6 to vss, 1.3 to en_b |
| fb | 6.2 | 2.7 to vss, 1.5 to x, 0.9 to vdd, 0.6 to out |
| en_b | 3.7 | 1.3 to en, 1.0 to vss, 0.8 to vdd |

Magic extracts the bodies of the two resistors as floating nodes with their own capacitance, which `signoff extract` ties to ground through 1e15 ohm. The schematic carries no estimated wire loads, so nothing was removed. rf_in carries 25 fF of wiring against the 150 fF of its pad. The 2.3 fF from x to out adds to the inverter's own gate-drain capacitance and is multiplied by the stage's gain at the input, which is why the out bands are joined away from the x track.

## Input match

The block's own row, `input_match` in `signoff/pa_input.toml`, reads `benches/input_match.spice`. The bench feeds vdd through the 1 nH and 0.1 ohm lead, returns vss through the 0.5 nH of its two bond wires and ties en to vdd. The stage then biases at its trip point through the feedback resistor. rf_in is driven by a 1 V AC source through 50 ohm with the 150 fF pad capacitance, and out is loaded by the next stage's input, a 0.6 pF MIM in series with 0.15 pF to vss. The deck runs an operating point, checks that out sits between 20 % and 80 % of vdd and that x follows it within 50 mV, and stops with an error otherwise. It then runs one AC point at 1.95 GHz and prints the reflection 20 log10 |2 v(rf_in) / v(source) - 1| as `s11_db`.

The limit is -10 dB, where 10 % of the available power is reflected and the mismatch loss is 0.46 dB. The formula was checked once with a plain 50 ohm load at rf_in, which gives the deck's floor of -180 dB, and with 25 ohm, which gives -9.54 dB (plain ngspice on scratch copies of the deck's reflection lines, not kept).

| Corner | Schematic (dB) | Extracted layout (dB) |
|---|---|---|
| tt | -32.28 | -31.98 |
| slow_hot | -26.56 | -25.82 |
| fast_cold | -22.91 | -23.51 |

The schematic column comes from `signoff sim signoff/pa_input.toml input_match --corner CORNER --schematic`, the extracted column from `signoff run signoff/pa_input.toml`, which simulates `build/reduced/pa_input.spice`. The run shows DRC with no violation, LVS with 10 devices and 5 ports matching, the row met at all three corners, and ends in SIGNOFF PASS.

## Failures met while drawing

Magic's GDS output held no EXTBlock (111/0) over either resistor and no nSD (7/0) over rhigh, although its own output rules list both. The kit's GDS input rules recognise rppd and rhigh only under EXTBlock, and rhigh only under nSD as well, so the extraction would not find them. The script now writes a small GDS cell with these rectangles, reads it with `gds readonly true` and places it at the origin, so that `gds write` copies it unchanged into `pa_input.gds`. The rectangles cover each resistor's poly grown by 0.18 um, as the kit's own resistor cells draw them, and they have to move with the resistors if you change the placement.

The generator limits cap_cmim to 30 um a side, and it drew a 30 x 30 um MIM for the schematic's 32 x 32 um with only a message in the log. The script passes `wmax 75 lmax 75`, the kit's own bounds.

The generator's drain Metal2 of the 0.5 um NMOS (`XMenn`) comes within 0.11 um of its gate bar. That device is drawn without the generator's drain via, and the script places its own Via1 at the far end of the drain strip.

Where the inverter's gate join ended between two via landings of the PMOS gate bar, KLayout reported an M2.b notch. The join now ends past a landing. The feedback resistor's contact pads alone are under the Metal2 minimum area (M2.d), so each one is lengthened on Metal2.

A Tcl error in the script leaves an earlier `build/layout/pa_input.gds` in place, and `make` still reports success because Magic exits without an error code. After every change to the script, check `build/layout/pa_input.log` for "Error", or delete the GDS before you build it.
