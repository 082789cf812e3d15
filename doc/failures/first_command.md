# First command in a fresh clone

`make typical` is the first command that the README gives. In a fresh clone with an empty HOME it stopped after 4 s with "extracted of pa_drvlast: there is no file build/reduced/pa_drvlast.spice". The configuration names the drawn blocks' merged extractions as their `extracted` netlists, and the target built the sizing run but not the layouts and their extractions, which only `make test` made on its way to the sign-off.

## Fix

`make typical` now depends on `layout` and `extract`, so it draws, extracts and merges every drawn block before the simulation. The README gives its time in a fresh clone.

A second hazard came up while the new blocks were drawn. Magic exits with status 0 after a Tcl error in a layout script, so a script that stopped early left the previous GDS in place and `make` reported success. The rule for `build/layout/%.gds` now deletes the old file before Magic runs, so a script that stops before `gds write` leaves no GDS and the rule fails.
