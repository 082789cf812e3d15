# High-power mode's drain efficiency at fast and hot with the high vdd

`make hp-crossings` on commit 337e9df gave 39.0 % drain efficiency at ff_hot_high (ff, 85 C, vdd 1.26 V, best-case passives) and 1.4 V drain supply, against the 40 % of the mode's row hp_drain_efficiency. At 1.5 and 1.6 V the same crossing gives 41.4 and 43.4 %, and ff_wcs_hot at 1.4 V gives 40.4 % (`pa_tran_hp`, the mode's own blocks as schematics). The four corners of `signoff/pa_hp.toml` give at least 42.4 % (fast_cold, 1.4 V).

## Cause

Not found yet. The efficiency falls towards the bottom of the supply range at every fast corner, and the drain stands at up to 60 % of its peak when the lower gate turns on at fast_cold, so the stack's switching loss, which the network does not tune out (`hp_network_sizing.md`), is the first suspect. No run has split the loss at this crossing.

## Status

Not mended. The case stands in `signoff/pending` (hp_drain_efficiency_ff_hot_high) with its figure.
