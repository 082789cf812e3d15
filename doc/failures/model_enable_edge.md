# Model stops at the enable edge

`pa_model_top` on the test board, with the board's `pa_en` rising at 10 ns through the board's inverters, stopped at the edge with "Timestep too small" at tt, slow_cold, slow_hot and fast_cold (at tt at 10.10 ns, trouble with the node of the gate). The same deck with `isupply=0` ran to the end, and so did the deck with `pa_en` high from the operating point, which is how `model_cmp` and the model's records ran it. No run of the project therefore met an edge.

## Cause

`pa_gate_drive` draws `enable * isupply`, about 20 mA, from vdd, and `enable` is a tanh of `V(en)` less half of `V(vdd)` with a 50 mV width. `pa_model_top` had no capacitance on vdd, while the die carries 125 pF of MOS decoupling from vdd to pgnd in `pa_drvlast` and 50 pF from `vdd_quiet` to vss behind the 10.5 ohm filter of `pa_supply`. At the edge the current step met the 1 nH vdd lead alone. vdd dipped, the dip raised `enable` further, and the loop was regenerative.

## Fix

`pa_model_top` carries the die's vdd decoupling: 125 pF from vdd to pgnd, and 10.5 ohm with 50 pF from vdd to vss. With it the deck runs through the edge at every corner. The row `model_enable_edge` in `signoff/pa.toml` runs the fitted model through the edge in each `model_cmp` run, and the bench fails when that run stops. It compares the output power over `pa_tran`'s window with that of the same model enabled from the operating point.

One `signoff sim signoff/pa.toml model_cmp` at each corner on commit aa2944e ran the edge through at every corner. The model's output power after the edge stands within 0.046, 0.046, 0.052 and 0.036 dB of the model enabled from the operating point at tt, slow_cold, slow_hot and fast_cold. The decoupling moved `pout_err_db` by under 0.015 dB (0.225, 0.315, 0.364 and 0.202 dB against 0.216, 0.302, 0.350 and 0.200 dB in the clean-clone run of commit b0f9d5a).
