# Controller flow

The enable sequencer `pa_ctrl` (`rtl/pa_ctrl.sv`) is taken from SystemVerilog to a routed and filled GDS by the stock OpenROAD-flow-scripts (ORFS) flow for ihp-sg13g2, with no step of its own beyond a short report of the worst slack at each corner. Yosys reads the RTL with its built-in slang frontend, and OpenROAD places, builds the clock tree, repairs timing at both Liberty corners, routes, fills and extracts. The kit's KLayout deck then checks the final GDS.

`flow/run_flow.py` runs the flow, reads its reports and prints the figures as `name = number`. It exits non-zero when a step of the flow fails or a figure is missing from the reports.

## Running the flow

You can run the flow alone with `make flow`, or as the command bench `logic_flow` with `signoff sim signoff/pa.toml logic_flow`. The script needs `FLOW_HOME` pointing at the flow, and `yosys`, `openroad` and `klayout` on PATH. It sets `TMPDIR=/tmp` for Yosys's abc and runs OpenROAD on two threads.

Every run empties the flow's folders under `build/flow/` (logs, objects, reports, results) first, so the figures always come from a complete run. The make logs of the run are `build/flow/finish.log`, `build/flow/drc.log` and `build/flow/drc_block.log`.

| File | Holds |
|---|---|
| `flow/config.mk` | the ORFS design configuration |
| `flow/pa_ctrl.sdc` | clock, derates, port delays and limits |
| `flow/make_tracks.tcl` | routing tracks |
| `flow/fastroute.tcl` | global routing layers and their adjustment |
| `flow/corner_slack.tcl` | worst setup and hold slack at each corner, written to `6_corner_slack.rpt` after the final report |
| `flow/run_flow.py` | runs the flow and prints the figures |

## Settings

| Setting | Value |
|---|---|
| Platform | ihp-sg13g2 |
| HDL frontend | slang |
| Timing corners | slow (`sg13g2_stdcell_slow_1p08V_125C`) and fast (`sg13g2_stdcell_fast_1p32V_m40C`), both repaired in one session |
| Clock | 50 MHz (20 ns) on `clk`, uncertainty 0.2 ns for setup and 0.05 ns for hold |
| Derate | 0.95 early and 1.05 late, on cells and nets |
| Inputs | 4.0 ns max and 0.5 ns min against `clk`, driven by `sg13g2_buf_4` |
| Outputs | 4.0 ns max and 0 ns min against `clk`, 10 fF load |
| Fanout | at most 8 |
| Die and core | 135 um square die, 100 um square core inside a 17.5 um margin |
| Placement density | 0.30 |
| Routing tracks | 0.48 um in x and 0.42 um in y on Metal1 to Metal5 |
| Global routing adjustment | 0.3 on Metal2 to Metal5 |
| Clock tree | cluster size 8, buffer distance 100 um |
| Repair margins | 0.1 ns for setup and hold |
| Fill cells | `sg13g2_fill_1` and `sg13g2_fill_2` only |
| Metal fill | on (`USE_FILL = 1`, the platform's fill rules) |

The core is far larger than the logic needs (11 % utilization) because the platform's power ring must fit around a core of at least 100 um. The platform's own fill list also holds decap cells, and those are kept out of `FILL_CELLS`.

## Figures

The figures below come from the routed layout with parasitics extracted by OpenRCX in the flow's final report. They were printed by `signoff sim signoff/pa.toml logic_flow`, and `make flow` gave the same numbers.

| Figure | Value | Read from |
|---|---|---|
| `route_drc_errors` | 0 | `detailedroute__route__drc_errors` in `5_2_route.json` |
| `antenna_nets` | 0 | `detailedroute__antenna__violating__nets` in `5_2_route.json` |
| `layout_drc_errors` | 0 | the kit's KLayout deck on `6_final.gds` without its density rules (`6_drc_block.lyrdb`) |
| `density_drc_errors` | 12 | the same deck with its density rules (`make drc`, `6_drc_count.rpt`), less `layout_drc_errors` |
| `violations` | 0 | the sum of the first three |
| `setup_slack_slow_ns` | 15.0373 | `6_corner_slack.rpt` |
| `hold_slack_slow_ns` | 0.2957 | `6_corner_slack.rpt` |
| `setup_slack_fast_ns` | 15.4844 | `6_corner_slack.rpt` |
| `hold_slack_fast_ns` | 0.1316 | `6_corner_slack.rpt` |

The script checks that the worse of the two corners' slacks matches the flow's own `finish__timing__setup__ws` and `finish__timing__hold__ws` in `6_report.json` to 1 ps, and fails when it doesn't.

The routed block holds 14 flip-flops (`sg13g2_dfrbpq_1`), 16 logic cells, 14 buffers from timing repair and 3 clock buffers, for 1043 um2 of cell area. Hold at the fast corner is the tightest figure, and setup is far from binding at 50 MHz.

## Density rules

The 12 density errors are the kit's global and 800 um tile density rules for Activ, GatPoly and Metal1 to Metal5 (AFil.g/g1, AFil.g2/g3, GFil.g, M1.j/k to M5.j/k, M1Fil.h/k to M4Fil.h/k). The stock flow fills metal only, and the bare block, a 135 um square at 11 % utilization, stays under the minimum densities even with that fill. These rules are judged on the finished die after its own fill, so they are printed as `density_drc_errors` and are not counted in `violations`. Every other rule of the deck is counted.

## Run time

One run of the flow and both DRC runs took 167 to 187 core-seconds over three runs (user and system time of the child processes, as the script prints it) and about 2 minutes of wall time on this machine. Detailed routing takes 54 s of the 64 s of wall time that the flow's own step table (end of `build/flow/finish.log`) counts, and each DRC run takes under 5 s.
