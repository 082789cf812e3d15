# Gate coupling and restorer layout

`layout/pa_gate.tcl` draws `pa_gate` of `circuits/pa_gate.spice` with the kit's Magic generators, one generator instance for each device of the schematic. The block couples the last driver stage to the switch's gate through four 70 x 70 um MIMs (`Xcc1` to `Xcc4`, 29 pF in all) and restores the gate's DC level with the clamp `XMclamp`, whose gate sits on a reference taken from the hv replica `XMrep` and the rppd ratio of `Xra` and `Xrb`. You build it with `make build/layout/pa_gate.gds`, extract it and merge its fingers with `make build/reduced/pa_gate.spice`, and sign it off with `signoff run signoff/pa_gate.toml`.

## Placement

The block is 180.4 um wide and 142.4 um high, 25,689 um2 (`pa_gate.area_um2` of `signoff run signoff/pa_gate.toml`). The coupling MIMs take 20,278 um2 of this as a 2 x 2 array on the west side, and the restorer stands in a 36 um wide column between the array and the two supply spines on the east edge.

The array is 142.4 um square. The Metal5 bottom plates of the four MIMs abut, so `in` is one Metal5 sheet under the whole array, and a TopMetal1 sheet covers all four top plates and the 1.6 um gaps between them, so `gate` is one sheet as well. The bottom plates face the last stage along the whole west edge, and their capacitance to the substrate is driven by that stage, not by the switch's gate. Every MIM stays within the kit's 5,625 um2 a device.

The restorer column holds, from the bottom up:

- the reference capacitor `Xcref` (32 x 32 um), its top plate (`ref`) brought out at its north-west corner,
- the clamp row under the gate strap, with `XMclamp` (32 fingers of 5 um), the pull-down `Xpd` and the disable device `XMoff` (4 hv fingers of 5 um),
- the reference row, with `Xrtop`, `Xra` and `Xrb` standing side by side, the replica `XMrep` (16 hv fingers of 10 um) and the reference switch `XMrefoff`,
- the reference enable `XMrefen` on the west side and the drive sense `XMdet` above it, next to the array's bottom plates,
- the idle capacitor `Xcidle` (10 x 10 um), the idle enable `XMidlen`, the enable inverter `XMenp` and `XMenn`, and the 34 um rhigh pull-up `Xpu`.

`Xra` (28 um) and `Xrb` (59 um) set the reference's 1.48 ratio. They have the same 0.5 um width and the same orientation, stand 2.4 um apart with their lower ends level, and carry their current in the same direction, from the lower end to the upper one.

Every transistor and resistor has its own guard ring, p+ to `pgnd` around the NMOS and the resistors, n+ to `vdd` around the PMOS. The n-wells of `XMidlen` and `XMenp` are joined.

## Routing

The gate strap is TopMetal1, 16 um wide, and runs 38.8 um from the array's top-plate sheet to the east edge, which is 2.4 squares or about 0.05 ohm at the kit's 0.018 ohm/sq for TopMetal1. The clamp row lies directly under it. The clamp's source strips, the drains of `XMoff` and the upper end of `Xpd` join on a Metal3 band across the row, and Via3, Via4 and TopVia1 take that band into the strap along its whole 24 um. The clamp's drain strips have their vias on the other half of the strips, and a second Metal3 band takes them east to the `vdd` spine.

`ref` runs from the reference capacitor's TopMetal1 tab down to Metal4 and up a trunk along the column's west side. On its way it enters the clamp's gate bar from below, and it meets the lower ends of `Xra` and `Xrtop` and a Metal3 band over the replica's drains. `tap` joins the replica's gate bar, the lower end of `Xrb` and the upper end of `Xra` over a Metal4 line between the two resistors. `top` goes from the upper end of `Xrtop` to the drain of `XMrefen` on Metal4.

The inner control nets run on Metal3 buses across the column (`vdd`, `en`, `en_b`, `idle`) and on Metal4 tracks in a channel beside the spines. `idle` goes down that channel to the gate of `XMrefoff`, and `en_b` down to the gate bar of `XMoff`. `XMdet` takes `in` from the array's bottom plate through a short Metal5 stub and a via stack.

The `pgnd` and `vdd` spines are Metal4, 2 um wide, over the full height. Metal1 rails along the bottom sides of the three device rows join the p+ rings and drop to the `pgnd` spine at their east ends. The reference capacitor sits on the `pgnd` spine through Via4 along its whole height, and a Metal5 strip takes the idle capacitor's bottom plate to it. The PMOS rings and the upper end of `Xpu` reach the `vdd` spine on Metal3. The block taps the substrate on `pgnd` only.

Magic's GDS output has no EXTBlock over rppd and rhigh and no nSD over rhigh. The script therefore writes a small cell with these rectangles (each resistor's poly grown by 0.18 um), reads it after `gds readonly true` and places it at the origin, so that `gds write` copies it unchanged into `pa_gate.gds`. The rectangles follow the resistor positions in the script, so you must keep them together if you move a resistor.

## Ports

| Port | Layer | Place |
|---|---|---|
| in | Metal5 | west edge, 33.2 to 49.2 um, on the bottom plates of the coupling array |
| gate | TopMetal1 | east edge, 37.2 to 53.2 um, the end of the gate strap |
| en | Metal3 | east edge, 65.9 to 66.5 um |
| vdd | Metal4 | north end of the `vdd` spine, 178.0 to 180.0 um |
| pgnd | Metal4 | north end of the `pgnd` spine, 175.0 to 177.0 um |

The whole west edge is the `in` plate, so the level above can join the last stage's output plate anywhere along it. If `pa_drvlast`, `pa_gate` and `pa_switch` stand on one baseline, the last stage's output plate (33.2 to 49.5 um above its lower edge) faces the `in` pin, and the gate strap lies level with the switch's gate stub (38.5 to 40.5 um above the switch's lower edge), which is Metal3. The inner nets `ref`, `tap`, `idle`, `top` and `en_b` are labelled in the top cell, so benches can probe them (for example `v(xdut.ref)`).

## Extracted capacitance

`make build/reduced/pa_gate.spice` runs `signoff extract signoff/extract/blocks.toml pa_gate`, which writes `build/extracted/pa_gate.spice`, and `layout/reduce.py` merges the drawn fingers into the schematic's nine transistors and keeps every capacitance. The wiring capacitance is 386.6 fF in all, which is also `pa_gate.wiring_fF` of `signoff run signoff/pa_gate.toml`. The table lists each net's total and its largest terms (capacitance only, extracted layout).

| Net | Total (fF) | Largest terms (fF) |
|---|---|---|
| in | 187.0 | 160.9 to pgnd, 25.3 to gate |
| gate | 98.3 | 31.8 to vdd, 30.7 to pgnd, 25.3 to in, 7.6 to ref |
| en | 4.5 | 1.9 to pgnd, 1.1 to vdd, 1.1 to en_b |
| vdd | 66.7 | 31.8 to gate, 24.4 to pgnd, 4.2 to ref |
| pgnd | 295.3 | 160.9 to in, 30.7 to gate, 27.7 to ref, 24.4 to vdd |
| ref | 46.7 | 27.7 to pgnd, 7.6 to gate, 5.8 to tap, 4.2 to vdd |
| tap | 23.3 | 15.6 to pgnd, 5.8 to ref |
| idle | 13.8 | 8.5 to pgnd, 3.1 to en_b |
| en_b | 10.5 | 4.0 to pgnd, 3.1 to idle, 1.2 to gate |

The extraction replaces the two estimated wire loads that the schematic carried before the block was drawn, 100 fF on `in` and 200 fF on `gate`. `in` now carries 161 fF to `pgnd`, almost all of it the bottom plates' area capacitance. `gate` carries 62 fF to the supplies, against the switch's 9 pF of gate charge per volt. The 200 fF estimate stood for the route across the switch array, which the drawn switch now carries in its own extraction. The short route from this block's `gate` pin to the switch's gate stub lies in neither block, so the level above must count it. The 25 fF between `gate` and `in` adds to the 29 pF of coupling, and the 7.6 fF from `gate` to `ref` is 0.5 % of the 1.5 pF reference capacitor. Magic extracts the bodies of the five resistors as floating nodes, which `signoff extract` ties to ground through 1e15 ohm.

## Gate levels

The block's own row, `gate_high_level` in `signoff/pa_gate.toml`, reads `benches/gate_levels.spice`. The bench drives `in` from the schematic of `pa_drvlast`, whose input is the 1.95 GHz trapezoid of `benches/drvlast_edge.spice` with the corner's edges of the second driver stage. Both blocks are fed from the board supply through the 1 nH and 0.1 ohm lead, `pgnd` returns through the 0.2 nH downbonds, `en` is tied to `vdd`, and `gate` is loaded with the switch's 9 pF to `pgnd`. The deck runs 80 ns from the operating point and prints the mean over the last ten carrier cycles of each cycle's maximum of the gate above `pgnd` (`vgs_high`), of each cycle's minimum (`vgs_low`) and of `ref` (`ref_v`). It stops with an error, and prints no figure, when the gate swings by less than 0.5 V.

The limit is the lv card's 1.5 V. `XMclamp` is an lv device whose source is the gate and whose body is `pgnd`, so the gate's high level is its source-to-bulk voltage.

| Corner | vgs_high, schematic (V) | vgs_high, extracted (V) | vgs_low, extracted (V) | ref_v, extracted (V) |
|---|---|---|---|---|
| tt | 1.3434 | 1.3435 | 0.4222 | 0.9632 |
| slow_hot | 1.2884 | 1.2867 | 0.4007 | 0.9632 |
| fast_cold | 1.3656 | 1.3667 | 0.4205 | 0.9485 |

The extracted columns come from `signoff run signoff/pa_gate.toml`, which simulates `build/reduced/pa_gate.spice` and ends in SIGNOFF PASS with DRC clean, LVS matching (22 devices, 10 nets) and the row met at every corner. The schematic column comes from `signoff sim signoff/pa_gate.toml gate_levels --corner CORNER --schematic`, with the estimated wire loads already removed. Copies of the three extracted decks that `signoff run` writes, run to 160 ns, moved every figure by less than 0.1 mV, and a copy with the drive held low stopped with the swing error (plain ngspice in a scratch folder, not kept).

Until `signoff/parts/pa_design.toml` names `build/reduced/pa_gate.spice` as the block's extracted netlist, the whole-circuit runs simulate the schematic, which no longer carries the estimated wire loads.

## Failures met while drawing

On the hv devices, the generator's Metal2 of a strip with full via cover came 0.105 um from the gate bar, and KLayout reported M2.b on every strip of the replica. With the vias on the upper 45 % of each strip, the disable device still came 0.205 um from its bar. The replica now has its vias on the 80 % of each strip away from its bar and the disable device has them centred.

After that change, the Via2 that had joined the reference switch's drain to the replica's last drain strip no longer landed on the strip's Metal2, and LVS found `ref` split in two. The reference switch's drain now rises on Metal3 to the `ref` band over the replica.

The contact pads of `Xpd` and `Xrb` at their grounded ends and the gate bar of `XMrefen` were under the Metal2 minimum area (M2.d), so each is lengthened on Metal2. Where a gate-bar extension stopped inside one of the generator's via landings, KLayout reported a notch (M2.b), so each extension now runs past the landing.

The generator limits `cap_cmim` to 30 um a side unless `wmax 75 lmax 75` is passed, which the script does, and LVS finds the four coupling MIMs at 70 x 70 um.

A Tcl error in the script leaves an earlier `build/layout/pa_gate.gds` in place, and `make` still reports success because Magic exits without an error code. After every change to the script, check `build/layout/pa_gate.log` for "Error", or delete the GDS before you build it.
