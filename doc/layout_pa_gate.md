# Gate coupling and restorer layout

`layout/pa_gate.tcl` draws `pa_gate` of `circuits/pa_gate.spice` with the kit's Magic generators, one generator instance for each device of the schematic. The block couples the last driver stage to the switch's gate through four 70 x 70 um MIMs (`Xcc1` to `Xcc4`, 29 pF in all) and restores the gate's DC level with the clamp `XMclamp`, whose gate sits on a reference taken from the hv replica `XMrep` and the rppd ratio of `Xra` and `Xrb`. While `hold` from the driver is high, `XMrefen` and `XMrefoff` turn the reference off and `XMhold` pulls the gate to `pgnd`. You build it with `make build/layout/pa_gate.gds`, extract it and merge its fingers with `make build/reduced/pa_gate.spice`, and sign it off with `signoff run signoff/pa_gate.toml`.

![pa_gate](layout_pa_gate.png)

## Placement

The block is 180.4 um wide and 142.4 um high, 25,689 um2 (`pa_gate.area_um2` of `signoff run signoff/pa_gate.toml`). The coupling MIMs take 20,278 um2 of this as a 2 x 2 array on the west side, and the restorer stands in a 36 um wide column between the array and the two supply spines on the east edge.

The array is 142.4 um square. The Metal5 bottom plates of the four MIMs abut, so `in` is one Metal5 sheet under the whole array, and a TopMetal1 sheet covers all four top plates and the 1.6 um gaps between them, so `gate` is one sheet as well. The bottom plates face the last stage along the whole west edge, and their capacitance to the substrate is driven by that stage, not by the switch's gate. Every MIM stays within the kit's 5,625 um2 a device.

The restorer column holds, from the bottom up:

- the reference capacitor `Xcref` (32 x 32 um), its top plate (`ref`) brought out at its north-west corner,
- the clamp row, with `XMclamp` (32 fingers of 5 um), the pull-down `Xpd` and the disable device `XMoff` (4 hv fingers of 5 um),
- the hold row, with `XMhold` (16 fingers of 5 um) at its east end, 3 um from the `pgnd` spine,
- the reference row, with `Xrtop`, `Xra` and `Xrb` standing side by side, the replica `XMrep` (16 hv fingers of 10 um) and the reference switch `XMrefoff` (2 fingers of 4 um),
- the reference enable `XMrefen` on the west side above `Xrtop`, and the enable inverter `XMenp` and `XMenn` above the replica.

The clamp row and the hold row both lie under the gate strap. Above the enable inverter the column holds only the upper parts of `Xra` and `Xrb`, the `hold` bus and the `hold` riser.

`Xra` (28 um) and `Xrb` (59 um) set the reference's 1.48 ratio. They have the same 0.5 um width and the same orientation, stand 2.4 um apart with their lower ends level, and carry their current in the same direction, from the lower end to the upper one.

Every transistor and resistor has its own guard ring, p+ to `pgnd` around the NMOS and the resistors, n+ to `vdd` around the PMOS.

## Routing

The gate strap is TopMetal1, 16 um wide, and runs 38.8 um from the array's top-plate sheet to the east edge, which is 2.4 squares or about 0.05 ohm at the kit's 0.018 ohm/sq for TopMetal1. The clamp's source strips, the drains of `XMoff` and the upper end of `Xpd` join on a Metal3 band across the clamp row, and Via3, Via4 and TopVia1 take that band into the strap along its whole 24 um. The clamp's drain strips have their vias on the other half of the strips, and a second Metal3 band takes them east to the `vdd` spine.

`XMhold` is drawn like the clamp, with its gate bar at the bottom. Its drain strips have their vias on the lower half, and a Metal3 band with Metal4, Metal5, Via3, Via4 and TopVia1 over its whole 7.5 um takes them straight up into the strap. Its source strips have their vias on the upper half, and their Metal3 band runs east to the `pgnd` spine. Past the device the band widens to 4.1 um for the last 3.4 um, under one square, and Via3 lands it on the spine over 1.8 x 3.9 um. The source strips are also tied to the ring's upper side on Metal1.

The discharge of `XMhold` returns to the `pgnd` pin along the spine, about 90 um. The Metal4 spine alone would be about 4 ohm over that length, so a 7.6 um wide Metal5 strap covers both spines and the channel beside them, from the reference capacitor to 3 um short of the north edge, with Via4 along the `pgnd` spine only. Together they come to about 0.9 ohm. For the last 3 um the strap narrows to the `pgnd` spine, so that nothing covers the `vdd` pin. These resistances are estimates from the kit's sheet resistance of 88 mohm/sq for Metal3 to Metal5. The extraction carries capacitance only.

`ref` runs from the reference capacitor's TopMetal1 tab down to Metal4 and up a trunk along the column's west side. On its way it enters the clamp's gate bar from below, and it meets the lower ends of `Xra` and `Xrtop` and a Metal3 band over the replica's drains, which reaches the two outer strips of `XMrefoff`. `tap` joins the replica's gate bar, the lower end of `Xrb` and the upper end of `Xra` over a Metal4 line between the two resistors. `top` goes from the upper end of `Xrtop` to the drain of `XMrefen` on Metal4.

The inner control nets run on Metal3 buses across the column (`vdd`, `en`, `en_b`, `hold`) and on two Metal4 tracks in a channel beside the spines. `hold` comes down from its pin on a 1 um Metal3 riser to its bus, which takes the gate of `XMrefen`. Its track goes down the channel to the gate bar of `XMrefoff` and to the gate bar of `XMhold`, which is carried east to it on Metal2. `en_b` goes down the other track to the gate bar of `XMoff`.

The `pgnd` and `vdd` spines are Metal4, 2 um wide, over the full height. Metal1 rails along the bottom sides of the four device rows join the p+ rings and drop to the `pgnd` spine at their east ends. The reference capacitor sits on the `pgnd` spine through Via4 along its whole height. The PMOS rings reach the `vdd` spine on Metal3. The block taps the substrate on `pgnd` only.

Magic's GDS output has no EXTBlock over rppd. The script therefore writes a small cell with these rectangles (each resistor's poly grown by 0.18 um), reads it after `gds readonly true` and places it at the origin, so that `gds write` copies it unchanged into `pa_gate.gds`. The rectangles follow the resistor positions in the script, so you must keep them together if you move a resistor.

## Ports

| Port | Layer | Place |
|---|---|---|
| in | Metal5 | west edge, 33.2 to 49.2 um, on the bottom plates of the coupling array |
| gate | TopMetal1 | east edge, 37.2 to 53.2 um, the end of the gate strap |
| en | Metal3 | east edge, 73.8 to 74.4 um |
| hold | Metal3 | north edge, 156.4 to 157.4 um, the top of the `hold` riser |
| vdd | Metal4 | north end of the `vdd` spine, 178.0 to 180.0 um |
| pgnd | Metal4 | north end of the `pgnd` spine, 175.0 to 177.0 um |

The whole west edge is the `in` plate, so the level above can join the last stage's output plate anywhere along it. If `pa_drvlast`, `pa_gate` and `pa_switch` stand on one baseline, the last stage's output plate (33.2 to 49.5 um above its lower edge) faces the `in` pin, and the gate strap lies level with the switch's gate stub (38.5 to 40.5 um above the switch's lower edge), which is Metal3. `hold` comes from `pa_driver`, west of the last stage. Its pin is on the north edge so that the level above can bring it round the top of the block. A route across the array would run under the `in` plate and pick up the drive. The inner nets `ref`, `tap`, `top` and `en_b` are labelled in the top cell, so benches can probe them (for example `v(xdut.ref)`).

## Extracted capacitance

`make build/reduced/pa_gate.spice` runs `signoff extract signoff/extract/blocks.toml pa_gate`, which writes `build/extracted/pa_gate.spice`, and `layout/reduce.py` merges the drawn fingers into the schematic's eight transistors and keeps every capacitance. The wiring capacitance is 427.6 fF in all, which is also `pa_gate.wiring_fF` of `signoff run signoff/pa_gate.toml`. The table lists each net's total and its largest terms (capacitance only, extracted layout, from the same run).

| Net | Total (fF) | Largest terms (fF) |
|---|---|---|
| in | 186.1 | 160.1 to pgnd, 25.3 to gate |
| gate | 117.7 | 51.7 to pgnd, 30.8 to vdd, 25.3 to in, 6.6 to ref, 1.9 to hold |
| en | 3.6 | 1.9 to pgnd, 0.9 to en_b, 0.7 to vdd |
| hold | 23.2 | 16.1 to pgnd, 3.9 to en_b, 1.9 to gate |
| vdd | 81.0 | 40.7 to pgnd, 30.8 to gate, 4.2 to ref, 2.7 to top |
| pgnd | 338.6 | 160.1 to in, 51.7 to gate, 40.7 to vdd, 30.9 to ref, 16.1 to hold, 15.5 to tap |
| ref | 49.2 | 30.9 to pgnd, 6.6 to gate, 5.8 to tap, 4.2 to vdd |
| tap | 22.2 | 15.5 to pgnd, 5.8 to ref |
| top | 4.6 | 2.7 to vdd, 0.9 to pgnd |
| en_b | 12.9 | 6.0 to pgnd, 3.9 to hold, 1.1 to gate |

The extraction replaces the two estimated wire loads that the schematic carried before the block was drawn, 100 fF on `in` and 200 fF on `gate`. `in` now carries 160 fF to `pgnd`, almost all of it the bottom plates' area capacitance. `gate` carries 82 fF to the supplies, against the switch's 9 pF of gate charge per volt. Its 51.7 fF to `pgnd` was 30.7 fF in the extraction of the drawing before `XMhold`, and 46.4 fF in an extraction of this drawing without the Metal5 strap. The drain band and stack of `XMhold` thus add about 16 fF, and the strap under the east end of the gate strap about 5 fF. The 200 fF estimate stood for the route across the switch array, which the drawn switch now carries in its own extraction. The short route from this block's `gate` pin to the switch's gate stub lies in neither block, so the level above must count it. The 25 fF between `gate` and `in` adds to the 29 pF of coupling, and the 6.6 fF from `gate` to `ref` is 0.4 % of the 1.5 pF reference capacitor. Magic extracts the bodies of the four resistors as floating nodes, which `signoff extract` ties to ground through 1e15 ohm.

## Gate levels

The block's own row, `gate_high_level` in `signoff/pa_gate.toml`, reads `benches/gate_levels.spice`. The bench drives `in` from the schematic of `pa_drvlast`, whose input is the 1.95 GHz trapezoid of `benches/drvlast_edge.spice` with the corner's edges of the second driver stage. Both blocks are fed from the board supply through the 1 nH and 0.1 ohm lead, `pgnd` returns through the 0.2 nH downbonds, `en` is tied to `vdd`, `hold` is tied to `pgnd` as it is while the carrier is present, and `gate` is loaded with the switch's 9 pF to `pgnd`. The deck runs 80 ns from the operating point and prints the mean over the last ten carrier cycles of each cycle's maximum of the gate above `pgnd` (`vgs_high`), of each cycle's minimum (`vgs_low`) and of `ref` (`ref_v`). It stops with an error, and prints no figure, when the gate swings by less than 0.5 V.

The limit is the lv card's 1.5 V. `XMclamp` is an lv device whose source is the gate and whose body is `pgnd`, so the gate's high level is its source-to-bulk voltage.

| Corner | vgs_high, schematic (V) | vgs_high, extracted (V) | vgs_low, extracted (V) | ref_v, extracted (V) |
|---|---|---|---|---|
| tt | 1.3208 | 1.3209 | 0.4009 | 0.9370 |
| slow_hot | 1.2686 | 1.2669 | 0.3822 | 0.9403 |
| fast_cold | 1.3411 | 1.3422 | 0.3974 | 0.9202 |

The extracted columns come from `signoff run signoff/pa_gate.toml`, which simulates `build/reduced/pa_gate.spice` and ends in SIGNOFF PASS with DRC clean, LVS matching (17 devices and 6 ports) and the row met at every corner. The schematic column comes from `signoff sim signoff/pa_gate.toml gate_levels --corner CORNER --schematic`.

## Hold pull-down

`XMhold` has to take the gate from its low level to `pgnd` in about 1 ns once `hold` rises. The bench above holds `hold` low, so this was checked apart from the sign-off, on copies of the three extracted decks that `signoff run signoff/pa_gate.toml` writes. In each copy the drive stops high at 60.2 ns, which leaves `in` low, and an ideal source steps `hold` from `pgnd` to `vdd` at 61 ns with 100 ps edges. The time runs from `hold` crossing half of `vdd` until the gate falls to a tenth of its value at that moment. The copies ran in plain ngspice in a scratch folder and were not kept.

| Corner | Gate when hold rises (V) | Time to a tenth (ns) |
|---|---|---|
| tt | 0.429 | 0.92 |
| slow_hot | 0.409 | 1.29 |
| fast_cold | 0.427 | 0.69 |

The extraction has no wiring resistance, so the 0.9 ohm of the `pgnd` spine and strap is not in these figures, nor is the edge that the driver's own inverter gives `hold`.

## Failures met while drawing

On the hv devices, the generator's Metal2 of a strip with full via cover came 0.105 um from the gate bar, and KLayout reported M2.b on every strip of the replica. With the vias on the upper 45 % of each strip, the disable device still came 0.205 um from its bar. The replica now has its vias on the 80 % of each strip away from its bar and the disable device has them centred.

After that change, the Via2 that had joined the reference switch's drain to the replica's last drain strip no longer landed on the strip's Metal2, and LVS found `ref` split in two. The reference switch's drains now rise on Metal3 to the `ref` band over the replica.

The contact pads of `Xpd` and `Xrb` at their grounded ends and the gate bar of `XMrefen` were under the Metal2 minimum area (M2.d), so each is lengthened on Metal2. Where a gate-bar extension stopped inside one of the generator's via landings, KLayout reported a notch (M2.b), so each extension now runs past the landing.

On a 5 um lv device with its gate bar at the top, the generator puts the vias of a strip with -45 % cover across the middle of the strip, not on its lower half, so the source and drain bands of such a device overlap. With the bar at the bottom, as on the clamp, +45 and -45 % give the upper and lower halves, and `XMhold` is drawn that way.

The generator limits `cap_cmim` to 30 um a side unless `wmax 75 lmax 75` is passed, which the script does, and LVS finds the four coupling MIMs at 70 x 70 um.

Magic exits without an error code after a Tcl error. The make rule therefore deletes `build/layout/pa_gate.gds` before it runs the script and fails when no GDS comes out, and `build/layout/pa_gate.log` shows where the script stopped.
