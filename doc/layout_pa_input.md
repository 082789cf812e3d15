# Input stage layout

![pa_input layout](layout_pa_input.png)

`layout/pa_input.tcl` draws `pa_input` from the kit's Magic generators, one generator instance for each device of `circuits/pa_input.spice`. The first stage holds the 50 ohm termination `Xterm` (rppd, w = 20 um, l = 3.6 um), the 1.5 pF coupling MIM `Xcin` (cap_cmim, 32 x 32 um), the inverter `XMp` and `XMn` (sg13_lv, l = 0.13 um, 13 and 6 fingers of 4 um), whose PMOS gate is pb, the PMOS bias (the 0.6 pF MIM `Xcp` from x to pb, cap_cmim, 20 x 20 um, and the divider `Xrs` from x to pb and `Xrk` from pb to vss, rhigh, 0.5 x 7.25 um and 0.5 x 22.6 um), the 5 kohm feedback resistor `Xfb` (rhigh, w = 0.5 um, l = 1.5 um), the 4 kohm offset resistor `Xup` (rhigh, 0.5 x 1.2 um) from vdd to fb, the feedback switch `XMfbn` and `XMfbp`, the enable inverter `XMenn` and `XMenp` and the PMOS hold-up `XMoff` (w = 2 um), which pulls x to vdd while en is low. The gain stage repeats it behind the 0.6 pF MIM `Xcc` (cap_cmim, 20 x 20 um), with the inverter `XMp2` and `XMn2` (sg13_lv, l = 0.13 um, 9 and 4 fingers of 4 um), the feedback resistor `Xfb2` (rhigh, 0.5 x 1.5 um), the pull-down `Xpd` (rhigh, 0.5 x 10 um), the feedback switch `XMfbn2` and `XMfbp2` and the NMOS hold-down `XMoff2`. Both stages share the enable inverter.

The rhigh lengths are the variables `fb_length`, `up_length`, `fb2_length`, `pd_length`, `rs_length` and `rk_length` at the head of the script's geometry. The resistors, their implant rectangles and the wiring to their heads follow them, so you change a length there alone. With `Xup` at 2.6 um, the first four lengths 0.3 um shorter, all four 0.3 um longer, and `Xfb2` and `Xpd` 0.6 um longer were each built once; `Xup` at 1.2 um and the divider's two lengths were built only as they stand. Each build had no DRC violation, and the match found no difference but the lengths (scratch builds checked with `signoff run signoff/pa_input.toml --only drc` and `signoff extract signoff/extract/blocks.toml pa_input`, not kept).

You build the layout with `make build/layout/pa_input.gds`, which writes `build/layout/pa_input.gds`, and `make build/reduced/pa_input.spice` extracts it and merges the inverters' fingers into the schematic's devices. `make layout-png` draws the picture above.

## Placement

The signal runs from west to east. `Xcin` takes the west end of the block and the termination lies under it. The MIM's bottom plate is the rf_in node itself, so the termination's rf_in end rises to the plate through a via stack along its whole 20 um contact, and its vss end is tied to its guard ring and the vss rail along the same width. The rf_in port is on the bottom plate at the plate's west end, directly above the termination, 31 um in from the block's west edge, where the PMOS bias lies.

The first stage's transistors stand east of `Xcin` in two tiers that share one vdd rail. The lower tier holds the inverter with its PMOS above its NMOS, and east of it a column of two resistors. `Xfb` stands at the bottom and `Xup` directly above it, both upright, so that the ratio that sets the offset holds over the rhigh corners. The upper ring row of `Xfb` is the lower ring row of `Xup`, and their fb heads face each other across it. The upper tier is mirrored about the vdd rail and holds, from west to east, the hold-up, the enable inverter and the feedback switch. The hold-up is a PMOS and stands below the upper gap like the enable inverter's PMOS, with the NMOS row above it left empty. The first inverter's 13-finger PMOS reaches 1.5 um past the feedback switch, so the switch's fb side jogs 5 um east on Metal2 to the fb strap beside the resistor column. `Xcc` follows the first stage and spans both tiers, and the gain stage repeats the two tiers east of it. Its lower tier is the inverter alone, and its upper tier holds the feedback switch and, east of it, the hold-down. Every transistor has its own guard ring, p+ to vss around the NMOS and the resistors, n+ to vdd around the PMOS. The n-wells of each feedback switch and its inverter are joined across the vdd rail.

The PMOS bias takes a strip of its own west of `Xcin`. `Xcp` stands in its upper part, and its top plate meets the top plate of `Xcin` through a 6 um TopMetal1 bridge across the 3 um between their bottom plates, so x needs no other route to it. Below it the divider runs west to east in two rows over a westward run of the vss rail, `Xrk` in the lower row and `Xrs` above it at the east end, both 0.5 um wide, so their ratio holds over the rhigh corners. Each ring is tied to the rail by a Metal2 strap from its via bar.

`Xfb2` and `Xpd` set the rest level of the gain stage by their ratio, so they are drawn as a pair along the top edge, both 0.5 um wide and running west to east. `Xfb2` lies directly above the east end of `Xpd`, 2.13 um apart centre to centre, and their east heads line up. `Xfb2`'s west head sits over the fb2 column, so the pair lies over the gain stage's upper tier, and `Xpd` reaches back over the east half of `Xcc`, where its west head is tied to its ring at vss. The generator draws rhigh upright, so the script turns both resistors clockwise after it places them.

The east edge lies 0.5 um beyond the outermost ring of the gain stage, which is the PMOS of its inverter while `Xfb2` is short. The block is 109.63 um wide and 34.80 um high, 3,815.1 um2 (`pa_input.area_um2` of `signoff run signoff/pa_input.toml`, and the GDS's bounding box). The three MIMs with their bottom plates take 2,001 um2 of this, 1,102 um2 for `Xcin` and 449 um2 each for `Xcc` and `Xcp`.

| Port | Layer | Place |
|---|---|---|
| rf_in | Metal5 | the bottom plate of `Xcin` at its west end, over the termination |
| en | Metal4 | top edge, above the hold-up |
| out | Metal4 | east edge, the gain stage's PMOS drain band (y = 10.65 to 14.20 um) |
| vdd | Metal3 | east end of the rail between the tiers |
| vss | Metal3 | west end of the rail along the bottom edge |

A Metal5 strap continues out up the east edge to y = 34.25 um, so the driver's input wire can also meet it higher up. The inner nets x, first and y are labelled in the top cell (x and y on their Metal3 tracks in the lower tier's gap, first on its Metal4 drain band), as are en_b, fb and fb2, so a bench can probe them on the extracted netlist.

## Routing

The top plate of each MIM (TopMetal1) reaches past the MIM's east edge at the height of each tier's gap, and a stack of TopVia1 and Via4 to Via3 takes it down to a Metal3 track. For `Xcin` that is x, and for `Xcc` it is y. In the gain stage's lower tier the track runs a few micrometres to the inverter's joined gate bars. In the first stage's lower tier it runs to the NMOS gate bar alone, and on west under `Xcin` to the x head of `Xrs`. The PMOS gate bar stops 0.5 um above it and meets the pb track, which runs higher in the same gap from the bottom plate of `Xcp` under `Xcin`; the plate comes down to it through Via4 and Via3 from a Metal5 strip along its south edge, and the pb heads of `Xrs` and `Xrk` rise to it on Metal2. In each upper tier it feeds the input side of the feedback switch and the drain of the hold-up or hold-down. Metal3 covers only the track under each stack, so that en and en_b can pass under the gain stage's stack.

Each inverter's drains rise through Via2 to a Metal3 band over each device, doubled on Metal4. The two bands are joined by a vertical strap beside the NMOS, outside the gap, so the output does not cross the input track. The first stage's PMOS band (first) runs on under the west edge of `Xcc` and rises through Via4 into its bottom plate, so first needs no route of its own. The NMOS band of the first stage ends on the bottom head of `Xfb`. Its top head and the bottom head of `Xup` are both fb and are joined on Metal2 across the shared ring row, which carries no via bar there. fb rises from the top head of `Xfb` on a Metal5 strap over the first band and the vdd rail. It drops to Metal2 above the upper gap, so en and en_b pass under it on Metal3. The top head of `Xup` reaches the vdd rail on a Metal2 strip under the first band. The gain stage's PMOS band continues to the east edge as the out port and the Metal5 strap.

The hold-up's drain jogs west out of its ring on Metal2 to a column that rises to the x track of the upper gap. The column meets the track west of the point where the en and en_b tracks begin, so it crosses neither. The hold-up's gate rises on Metal2 across the en_b track to the en track, and its ring is strapped to the vdd rail on Metal2.

In the gain stage, the feedback switch's fb2 side jogs west to a Metal2 column that rises past the gain stage's upper vss rail to the west head of `Xfb2`. The east head of `Xfb2` rises to Metal5 and meets the out strap. The east head of `Xpd` drops on a Metal3 column over the feedback switch to the y track of the upper gap, which runs east to the hold-down. The switch's y side joins the same track through a Metal2 column between the switch and the hold-down.

The en track runs in the upper gap from the hold-up to the gain stage, under `Xcc`, and the en_b track runs beside it from the enable inverter. en leaves on Metal4 straight up to the top edge. en drives the hold-up, the enable inverter and the NMOS of both feedback switches. The enable inverter's drains join on Metal2 and reach en_b, which drives the hold-down and the PMOS of both feedback switches.

The vss rail runs along the whole bottom edge on Metal2 and Metal3, west under the divider too, and carries the guard rings of the termination, both NMOS of the inverters, `Xfb`, whose ring `Xup` shares, `Xrk` and `Xrs`. A second vss rail closes the first stage's upper tier and is tied to the bottom one by a Metal2 strap under the x stacks. It continues east on Metal3 over `Xcc` to the via bar on the west side of the ring of `Xpd`. The gain stage's upper tier has a short Metal2 rail of its own, and it reaches vss only through the ring of `Xpd`. A Metal1 bridge ties that ring to the ring of the feedback switch's NMOS, and another ties it to the ring of `Xfb2`. The vdd rail between the tiers is 1.6 um wide on Metal2, doubled on Metal3, and runs from the first stage under `Xcc` to the east edge. Before the PMOS bias was added, the block drew 1.09 mA from vdd at its bias point at tt, 0.56 mA at slow_hot and 1.92 mA at fast_cold (operating point of the `input_match` deck with its supply current printed, extracted layout, from a scratch copy of the deck that is not kept); with it, the first inverter alone, self-biased without the offset, draws 0.40 mA at ss and -40 C and 2.6 mA at ff and 85 C against 0.12 and 1.6 mA (its DC operating point), and the block's own current was not run again. The rails stay far from any current limit.

## Extracted capacitance

`make build/reduced/pa_input.spice` runs `signoff extract signoff/extract/blocks.toml pa_input`, which writes `build/extracted/pa_input.spice`. Its wiring capacitance is 180.4 fF in all, which is also the figure `pa_input.wiring_fF` in the report of `signoff run signoff/pa_input.toml`. The table lists each net's total and its largest terms (capacitance only, extracted layout, from the same extraction in the build of commit 7ec6453).

| Net | Total (fF) | Largest terms (fF) |
|---|---|---|
| rf_in | 30.4 | 17.7 to vss, 8.0 to x, 2.5 to the termination's body, 2.0 to pb |
| x | 33.2 | 13.1 to vss, 8.0 to rf_in, 5.6 to pb, 1.9 to vdd, 1.8 to en |
| pb | 24.4 | 11.7 to vss, 5.6 to x, 3.1 to vdd, 2.0 to rf_in, 1.8 to first |
| first | 35.3 | 13.3 to vss, 13.2 to vdd, 2.6 to y, 1.9 to fb, 1.8 to pb |
| y | 20.2 | 8.3 to vss, 3.1 to vdd, 2.6 to first, 2.3 to out, 1.8 to fb2 |
| out | 17.9 | 7.9 to vss, 7.5 to vdd, 2.3 to y |
| vdd | 39.3 | 13.2 to first, 7.5 to out, 6.5 to vss, 3.1 to pb, 3.1 to y |
| vss | 103.7 | 17.7 to rf_in, 13.3 to first, 13.1 to x, 11.7 to pb, 8.4 to the termination's body |
| en | 13.4 | 5.8 to en_b, 3.0 to vss, 1.8 to x, 1.1 to y |
| en_b | 11.1 | 5.8 to en, 1.7 to vss, 1.4 to vdd |
| fb | 8.2 | 3.1 to vss, 1.9 to first, 1.4 to x, 1.0 to vdd |
| fb2 | 5.1 | 1.9 to vss, 1.8 to y, 0.8 to vdd |

Magic extracts the bodies of the seven resistors as floating nodes with their own capacitance, which `signoff extract` ties to ground through 1e15 ohm. The schematic carries no estimated wire loads, so nothing was removed. rf_in carries 30 fF of wiring against the 150 fF of its pad. The x and pb tracks run side by side under `Xcin`, so 5.6 fF joins them, in parallel with `Xcp`. The bottom plate of `Xcc` is first, so the plate's own capacitance loads the first stage, which drives it. y carries 20 fF of wiring against the 0.6 pF of `Xcc`, which costs about 3 % of the swing at y. The 2.3 fF from y to out adds to the gain stage's own gate-drain capacitance and is multiplied by its gain at the input, which is why the drain bands are joined away from the input tracks.

## Input match

The block's own row, `input_match` in `signoff/pa_input.toml`, reads `benches/input_match.spice`. The bench feeds vdd through the 1 nH and 0.1 ohm lead, returns vss through the 0.5 nH of its two bond wires and ties en to vdd. Both stages then bias through their feedback resistors. rf_in is driven by a 1 V AC source through 50 ohm with the 150 fF pad capacitance. out is loaded by 0.2 pF to vss, the gates of the first driver stage, which out drives directly.

The deck first runs an operating point and stops with an error unless both stages are biased. The first stage's output (first) must sit between 10 % and 50 % of vdd, with x above it by at least 10 % of vdd and under 80 % of vdd, because `Xup` holds x above first. The gain stage's output must sit between 20 % and 80 % of vdd, with y below it by 5 % to 20 % of out, because `Xpd` and `Xfb2` divide out down to y. The deck then runs one AC point at 1.95 GHz and prints the reflection 20 log10 |2 v(rf_in) / v(source) - 1| as `s11_db`. The limit is -10 dB, where 10 % of the available power is reflected and the mismatch loss is 0.46 dB.

`signoff sim signoff/pa_input.toml input_match` on the layout of commit 7ec6453 gives these operating points and reflections (extracted layout); the reflections are those of the clean-clone `.ci/run` of that commit.

| Corner | first (V) | x (V) | out (V) | y (V) | (out - y) / out | s11 (dB) |
|---|---|---|---|---|---|---|
| tt | 0.217 | 0.730 | 0.723 | 0.601 | 0.169 | -34.92 |
| slow_hot | 0.204 | 0.688 | 0.698 | 0.562 | 0.195 | -25.59 |
| fast_cold | 0.242 | 0.775 | 0.762 | 0.640 | 0.160 | -24.13 |

## Loop stability

The phase margins of both self-bias loops are rows of the whole PA, `input_stability` and `gain_stage_stability` in `signoff/pa.toml`, on `benches/input_loop.spice`. You run them for one corner with `signoff sim signoff/pa.toml input_loop --corner CORNER`. That was run at each corner on this layout, with `pa_input`, `pa_driver` and `pa_drvlast` extracted and `pa_supply` as its schematic. Both rows need at least 45 deg.

| Corner | Input loop UGF (MHz) | Input loop margin (deg) | Gain stage UGF (MHz) | Gain stage margin (deg) |
|---|---|---|---|---|
| tt | 62.8 | 110.2 | 460.3 | 107.9 |
| slow_cold | 52.1 | 94.5 | 237.0 | 111.2 |
| slow_hot | 49.8 | 104.6 | 311.3 | 112.8 |
| fast_cold | 81.8 | 113.7 | 643.7 | 108.2 |

## Failures met while drawing

Magic's GDS output held no EXTBlock (111/0) over the resistors and no nSD (7/0) over rhigh, although its own output rules list both. The kit's GDS input rules recognise rppd and rhigh only under EXTBlock, and rhigh only under nSD as well, so the extraction would not find them. The script writes a small GDS cell with these rectangles, reads it with `gds readonly true` and places it at the origin, so that `gds write` copies it unchanged into `pa_input.gds`. The rectangles cover each resistor's poly grown by 0.18 um, as the kit's own resistor cells draw them. They follow the resistors' coordinates in the script, turned for `Xfb2` and `Xpd`, so check them in the GDS if you move a resistor.

The generator limits cap_cmim to 30 um a side, and it drew a 30 x 30 um MIM for the schematic's 32 x 32 um with only a message in the log. The script passes `wmax 75 lmax 75`, the kit's own bounds, to both MIMs.

The generator's drain Metal2 of the 0.5 um NMOS (`XMenn`) comes within 0.11 um of its gate bar. That device is drawn without the generator's drain via, and the script places its own Via1 at the far end of the drain strip.

Where an inverter's gate join ended between two via landings of a gate bar, KLayout reported an M2.b notch. This happened first on the PMOS bar and again on the 6-finger NMOS bar of the first stage. Each part of the join now ends at the end of its bar or past the bar's first landing beyond 2.55 um from the device's origin. The contact pads of rhigh alone are under the Metal2 minimum area (M2.d), so each pad in use is lengthened on Metal2. The west head of `Xpd` failed M2.d as well, and its pad now runs on Metal2 to the via bar of its ring, which also ties it to vss.

Magic exits without an error code after a Tcl error, so the Makefile deletes `build/layout/pa_input.gds` before it runs the script, and a script that stops early leaves no GDS and fails the build. Look in `build/layout/pa_input.log` for the error.
