# Detector rectifier pair layout

`layout/det_pair.tcl` draws the rectifier `XMa` and its replica `XMb` of `circuits/det_pair.spice`, each a diode-connected sg13_lv_nmos of w = 64 um, l = 0.4 um and ng = 8. The detector reads the difference of the two, so their offset adds straight to the reading at low power, and the layout is drawn for matching first.

![det_pair layout](layout_det_pair.png)

## Placement

The kit's generator has no interdigitation, so each device is split into four units of two 8 um fingers (`sg13g2::sg13_lv_nmos` with w 8, l 0.4, nf 2). The two fingers of a unit share their middle contact, which is the drain, and the outer contacts are the source. The units are placed in one row in the order ABBA ABBA, so both devices have their centroid in the middle of the row. A dummy unit of the same size sits at each end, and every unit has its own diffusion at a pitch of 2.5 um, so the end units see the same neighbours as the middle ones. The schematic keeps one instance a device, because LVS merges the parallel fingers (8 of 8 um against w = 64 um, ng = 8).

Each unit's gate strap (metal1 over the top poly contacts) is tied to its drain strip, which makes the diode connection inside the unit. The dummies have gate, drain and sources tied to the bottom of the substrate ring, and LVS drops them as shorted devices.

## Routing and rails

Four metal2 tracks, 0.8 um wide, run over the fingers across the whole row, dummies included, and out to both edges of the block. From top to bottom they are `a`, `ha`, `hb` and `b`, mirrored about the middle of the diffusion, so `a` and `b` have the same length, width, neighbours and number of vias. A single via1 drops each drain strip onto its device's drain track, and one via1 drops each source strip onto `ha` or `hb`.

One p+ substrate ring (`sg13g2::subconn_guard_draw`) encloses the row and is the block's only substrate tap. It is labelled `vss` and carries no other net.

| Port | Layer | Net in the detector |
|---|---|---|
| a | metal2, top track | rectifier drain and gate, the divided RF input |
| ha | metal2, second track | rectifier source, the hold node |
| hb | metal2, third track | replica source |
| b | metal2, bottom track | replica drain and gate |
| vss | metal1, substrate ring | vss |

The track labels sit at the left end of each track.

The block is 28.36 um by 11.31 um, or 320.75 um2 (`signoff run signoff/det_pair.toml`, figure `det_pair.area_um2`).

## Extracted capacitance

The capacitances below are the wiring of the extracted layout (`signoff extract signoff/det_pair.toml`, file `build/extracted/det_pair.spice`). The device junctions and gate capacitances are in the transistor models and are not listed.

| Node | To vss (fF) | To other nodes (fF) | Total (fF) |
|---|---|---|---|
| a | 4.96 | 7.27 to ha, 0.79 to b, 0.78 to hb | 13.81 |
| b | 4.97 | 7.27 to hb, 0.79 to a, 0.78 to ha | 13.81 |
| ha | 2.34 | 7.27 to a, 3.52 to hb, 0.78 to b | 13.91 |
| hb | 1.61 | 7.27 to b, 3.52 to ha, 0.78 to a | 13.18 |

The schematic carries 10 fF to vss on each of `a`, `b`, `ha` and `hb` as estimated wire loads (`cparasitic` in `circuits/det_peak.spice`). `circuits/det_pair.spice` has none, so nothing was removed. The estimates stay in `det_peak` because they stand for the routing between `det_peak` and the pair, which is not drawn yet. The largest term of the pair itself, 7.27 fF from each drain to its own source, lies across the diode and is the same on both sides. The RF node `a` couples 0.79 fF into `b`, which is loaded by about 0.5 pF of MIM in `det_peak`, so the replica sees under 0.2 % of the swing at `a`.

## Offset row

The row `pair_offset` in `signoff/det_pair.toml` holds the absolute difference of the two gate-source voltages at every one of 10 mismatch samples, at tt, slow_hot and fast_cold. The bench `benches/det_pair_offset.spice` feeds both sources with the rectifier's 12.5 uA and holds both drains at vdd - 0.185 V, which is where `det_peak` holds them at tt. Both values come from an ngspice operating point of `det_peak` with `det_pair` at tt, run from a scratch deck that is not kept in the project, in which the replica carries 50 uA.

The limit is 5 mV. After the one-point trim at 0.8 V, an offset d still moves the estimate at the 0.5 V step, where the reading is lowest. With the detector law in `becsynth/detector_law.csv`, 5 mV moves it by 0.055 dB at tt (0.293 V against 0.493 V at the trim) and by 0.070 dB at slow_hot (0.252 V against 0.459 V, `signoff sim signoff/pa.toml det_acc --corner slow_hot --samples 0` on the schematic). Added to the worst detector_error of 0.229 dB (README, schematic) this stays far inside the 1.5 dB row. The limit is also about 4.5 times the designed offset sigma of 1.1 mV, so a sample above it points at a drawing fault rather than at mismatch.

| Run | Netlist | Largest of 10 samples (mV) |
|---|---|---|
| `signoff run signoff/det_pair.toml`, tt | extracted layout | 1.109 |
| `signoff run signoff/det_pair.toml`, slow_hot | extracted layout | 1.080 |
| `signoff run signoff/det_pair.toml`, fast_cold | extracted layout | 1.140 |
| `signoff sim signoff/det_pair.toml pair_offset --corner tt --schematic` | schematic | 1.298 |

The extracted netlist has one instance a finger, and each finger draws its own mismatch. The schematic's single instance draws once, so the two sample sets are different draws and differ sample by sample.

`signoff run signoff/det_pair.toml` shows DRC with no violation, LVS with 2 devices and 5 ports matching, the row met and the planted fault caught, and ends in SIGNOFF PASS.

## Whole circuit

With `layout = "build/layout/det_pair.gds"` on the `det_pair` cell in `signoff/parts/pa_design.toml`, the whole circuit simulates the extracted pair and the schematic of every other block. The figures come from `signoff sim signoff/pa.toml pa_tran --corner CORNER --at vdrain=0.8,0.9`.

| Figure | Corner | Schematic | Extracted pair |
|---|---|---|---|
| pout at 0.8 V (dBm) | tt | 10.81 | 10.82 |
| drain efficiency, worst of 0.8 and 0.9 V (%) | tt | 54.7 | 54.7 |
| pout at 0.8 V (dBm) | slow_hot | 9.76 | 9.77 |
| drain efficiency, worst of 0.8 and 0.9 V (%) | slow_hot | 46.9 | 46.9 |
| vds_peak at 0.9 V (V) | fast_cold | 3.18 | 3.18 |

The pair draws about 60 uA from the detector's supply and hangs off the output through the divider, so the PA figures do not move.

## Detector with the drawn pair

The detector was run once without mismatch at two corners (`signoff sim signoff/pa.toml det_acc --corner CORNER --samples 0`), with the extracted pair and, for comparison, with `--schematic`. The row detector_error itself (10 samples at four corners) was not rerun with the drawn pair.

| Corner | Netlist | Reading at the 0.5 V step (V) | Trim reading (V) | err_db (dB) |
|---|---|---|---|---|
| tt | schematic | 0.284 | 0.478 | 0.077 |
| tt | extracted pair | 0.270 | 0.455 | 0.083 |
| slow_hot | schematic | 0.252 | 0.459 | 0.193 |
| slow_hot | extracted pair | 0.239 | 0.437 | 0.212 |

The readings drop by about 5 % with the drawn pair. The 7.27 fF from `a` to `ha` lies in parallel with the rectifier's gate-source capacitance and couples part of the RF swing into the hold node, so the diode sees a smaller peak. The one-point trim takes out most of this, and the error grows by 0.006 dB at tt and 0.019 dB at slow_hot. Note that `becsynth/detector_law.csv` was made from the schematic, so it no longer passes through the drawn pair's readings. At slow_hot the late settling slopes rise from 0.045 to 0.052 mV/ns on the schematic to 0.045 to 0.082 mV/ns with the drawn pair, because `ha` and `hb` carry about 14 fF more than the 74 fF hold capacitors.

## Planted fault

`tests/faults/pair_finger_swap.patch` types one rectifier unit of the placement order as the replica (ABBA BBBA), a slip that leaves the picture looking regular. The rectifier is then drawn with six fingers and the replica with ten. It is listed as `fault_layout` in `signoff/det_pair.toml` with `fails = "lvs"`, and `signoff run signoff/det_pair.toml` reports it caught by LVS (XMa w = 48 um and XMb w = 80 um in the layout against 64 um in the schematic).

## Failure met while drawing

The first layout had no via1 at all, although Magic ran to the end and wrote the GDS. The kit's `sg13g2::via1_draw` reads the box size as internal units, so with Magic set to microns a 0.22 um box read as far under its 0.2 um minimum, and every via was refused with only a warning in `build/layout/det_pair.log`. The script now switches Magic to internal units around each call, and the 24 vias are drawn. LVS would have caught the open drains and sources, but check that log after every change to the script.
