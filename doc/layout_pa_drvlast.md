# Last driver stage layout

`layout/pa_drvlast.tcl` draws `pa_drvlast` with the kit's Magic generators: the inverter (two sg13_lv_pmos of w=352u ng=44 and two sg13_lv_nmos of w=176u ng=44, l=0.13u) and its five sg13_lv_nmos decoupling devices (w=2000u l=1u ng=200). Every device is one generator instance of the schematic's size, so LVS compares them one for one. You build it with `make layout`, which writes `build/layout/pa_drvlast.gds`, and `make layout-png` redraws the picture below.

![pa_drvlast](layout_pa_drvlast.png)

## Placement

The block is 282 um wide and 99 um high (27,924 um2 as `signoff run` reports it). The five decoupling devices are 277 um long rows, two below the inverter and three above it. The inverter sits at the right end of the middle row, with each PMOS above its NMOS, so the input comes in from the left edge and the output leaves on the right edge, which faces `pa_gate`.

| Port | Layer | Place |
|---|---|---|
| in | Metal3 | left edge of the middle row, 2.4 um wide |
| out | Metal5 over Metal4 | right edge, a 16 um wide plate over the inverter |
| vdd | Metal4 | vertical straps |
| pgnd | Metal4 | vertical straps |

Within each transistor the source strips run on Metal1 straight into its guard ring, so the sources close on the shortest path. The drain strips rise on Via1 and Via2 to a Metal3 band over each device, and Via3 takes the bands up to the output plate. The two gate bars of each half meet on Metal2 across the gap between the PMOS and the NMOS, and Via2 joins them to the input wire.

## Rails

The block taps the substrate only through the NMOS guard rings, which are all `pgnd`. The PMOS n-wells are tied to `vdd` through their own ring. Each decoupling row has its gate bar carried down as a `vdd` rail on Metal2 and Metal3 below it, and its guard ring's top side widened into a `pgnd` rail above it. The NMOS of the inverter share the `pgnd` rail of the decoupling row beneath them, and the PMOS share the `vdd` rail of the row above, so the 125 pF of decoupling sits directly against the inverter's supply and ground. Twenty-two Metal4 straps of 4 um cross every row on the left, alternately `pgnd` and `vdd`, and join the rails of their own net through Via3.

## Extracted capacitance

`signoff extract signoff/pa_drvlast.toml` writes `build/extracted/pa_drvlast.spice`. The table lists its wiring capacitances (capacitance only, from the extracted layout). The schematic of `pa_drvlast` carries no estimated wire loads, so there was nothing to remove. The coupling capacitors' bottom plates on this output are part of `pa_gate`'s own extraction since that block was drawn.

| Between | Extracted |
|---|---|
| out and vdd | 131 fF |
| out and pgnd | 71 fF |
| in and out | 42 fF |
| in and pgnd | 59 fF |
| in and vdd | 41 fF |
| vdd and pgnd | 2.45 pF |

The output node carries 243 fF of wiring in all, small beside the gate load of about 8 pF behind the coupling capacitor. The input's 142 fF adds to the roughly 1 pF of gate capacitance that the second driver stage already drives.

## Edge time

The block's own row, `drvlast_edge_time` in `signoff/pa_drvlast.toml`, reads `benches/drvlast_edge.spice`. The bench feeds the stage from the board supply through the 1 nH and 0.1 ohm lead and returns `pgnd` through the 0.2 nH downbonds. The input is a 1.95 GHz trapezoid with the second driver stage's edges at each corner, taken from `pa_tran` on the schematic at 0.8 V (for example 93 ps rising and 63 ps falling at tt, 10 to 90 %). The load is 29 pF of coupling in series with 9 pF of switch gate, the four coupling units of `pa_gate`. The kit's model gives the 28 switch devices 3.7 pF of gate charge per volt over a 0 to 1.2 V gate ramp with the drain held at 0.8 V, and 4.2 pF with the drain at 0 V. The 9 pF used here also covers the Miller charge of the drain swing and errs towards a heavier load.

The limit is 150 ps, about 30 % of the 513 ps period. The switch's channel current falls while the gate passes through roughly the upper 60 % of its swing, so a 150 ps edge gives a current fall of about 90 ps. For a linear current fall of t_f, the usual first-order estimate puts the turn-off loss of a class-E stage near (omega t_f)^2 / 12 of the output power, which stays under 10 % at 90 ps. The rising edge is the slower one at every corner, because the gate's load is driven through the PMOS.

| Corner | Schematic (ps) | Extracted, finger by finger (ps) | Extracted, fingers merged (ps) |
|---|---|---|---|
| tt | 98.9 | 100.4 | 97.1 |
| slow_hot | 127.6 | 129.0 | 125.7 |
| fast_cold | 73.1 | 74.1 | 70.6 |

The schematic column comes from `signoff sim signoff/pa_drvlast.toml drvlast_edge --corner CORNER --schematic`, the extracted columns from `signoff run signoff/pa_drvlast.toml`, first with Magic's netlist and then with `extracted = "build/reduced/{cell}.spice"`, which `make extract` writes by merging the drawn fingers into the schematic's nine devices (`layout/reduce.py`). The merged netlist is the one signed off.

These figures were taken with the former 88 pF coupling. Into the present 29 pF of `pa_gate` in series with the same 9 pF, the merged netlist gives 85.5 ps at tt, 113.1 ps at slow_hot and 61.8 ps at fast_cold (`signoff run signoff/pa_drvlast.toml` in the clean-clone `.ci/run` of commit d65454e).

## Whole circuit

Magic's netlist holds every finger as a device of its own (1,176 in all, against 9 in the schematic), and one whole-circuit `pa_tran` run at tt was still running after 11 minutes on one thread, against about 65 s on the schematic. `make extract` therefore merges the drawn fingers into the schematic's devices, keeping every extracted capacitance, and `signoff/parts/pa_design.toml` names that netlist as the block's `extracted` one. The whole circuit's figures with all three drawn blocks are in `doc/layout_pa_switch.md`.

## Failures met while drawing

At the generator's own guard-ring distance, the ring's implant came within 0.22 um of the gates on the side without a gate contact, and KLayout reported pSD.i at the PMOS and pSD.j at every NMOS. The script now sets the guard ring 0.5 um out from the device core (`set_y_to_guard 0.5`), which gives exactly the 0.3 um that both rules ask.

In the first draw the Metal4 to Metal5 vias covered the whole output plate and stacked on the Via3 array of the drain bands. LVS then found the drains of the inverter's left half as a net of their own, although KLayout showed the metal continuous, and the cause inside Magic's extraction was not pinned down. The Via4 array now sits only over the gap between the PMOS and the NMOS and beside the devices, away from the bands, and with that change LVS matches.

Magic's `save` left `pa_drvlast.mag` in `build/layout`, and the next `make layout` loaded it and drew the new devices over the old ones. The script no longer saves a `.mag` file, so each run starts from an empty cell.
