# Gate bias that rested on absolute resistances and idled near 0.4 V

The switch's gate is AC-coupled from the last driver stage, and an lv NMOS follower (the clamp) in `pa_gate` restores its low level. The clamp's gate sits on a reference. Up to commit abe679a that reference was an lv replica standing on an rhigh divider, fed through an rppd, with a 5 kohm rhigh pull-down from the gate to pgnd, and it was on whenever `pa_en` was high.

## Failures

- The low level rested on the ratio of rhigh to rppd and on the absolute rhigh, which the kit moves independently of the MOS corner. With best-case resistors and MIM against slow transistors at 85 C (`ss_bcs_hot`), the output power at 0.8 V was 9.32 dBm against 9.77 dBm at slow_hot (`doc/crossings.md` at that commit).
- With no carrier the gate rested near 0.4 V, at a level that followed the lv threshold and barely moved with temperature, while the hv switch's subthreshold current rises about 95 times from -40 to 85 C. `no_drive` gave 221 uA at ff_wcs_hot and 113 uA at ff_hot_high, and the row idle_drain_current_fast_hot in `signoff/pa_crossings.toml` saw 41 to 294 uA over its 30 mismatch samples, against the project's 100 uA.
- At the fast corners the gate's high level reached 1.500 V at fast_cold and 1.559 V at ff_wcs_cold (0.9 V), above the 1.5 V that the lv clamp tolerates from source to bulk. These two figures come from `signoff sim` runs of `pa_tran` on a worktree of abe679a, with `signoff/pa.toml` and `signoff/crossings/passives.toml`.

## Cause

The reference was built from the wrong device and the wrong resistors: an lv threshold against absolute resistance, where the switch's conduction follows the hv threshold and its drive follows ratios. And nothing turned the bias off when the drive stopped.

## Fix

- The reference is now a diode-connected replica of the switch's hv device (160 um at the switch's 0.45 um channel length, in weak inversion), with its gate on the tap of an rppd divider across it (6.7 and 30 kohm), so the reference stands at 1.222 times the replica's gate-source voltage. The clamp takes one lv threshold off that, so the gate's low level follows the hv threshold against the lv one, scaled by a ratio of like resistors. Every resistor of the restorer is rppd: the feed (4.4 kohm), the divider and the 2.5 kohm pull-down, so the absolute sheet resistance moves only currents.
- A drive sense holds the reference off until the drive toggles: an lv NMOS driven by the last stage discharges the node `idle` every high half-cycle, and a 110 kohm rhigh pulls it back to vdd once the drive stops. While `idle` is high, or while `pa_en` is low, the reference feed is off and the reference is grounded, so the gate rests at pgnd and the switch draws only its off-state leakage.

Three ways to cut the idle current were weighed. A replica that follows the switch's leakage directly would have to run at the switch's idle current density, a few nA/um, and could not charge the reference in tens of nanoseconds. A level that drops when the drive stops, for example a divider tap fed from the last stage, keeps the running level proportional to vdd and lifts the high level at the fast corners, which were already at the clamp's 1.5 V. Holding the bias off until the drive toggles makes the idle current the switch's off-state leakage whatever the running level and its mismatch, so it was chosen.

The first cut of the new restorer had a 4.9 kohm pull-down and a 39 kohm divider resistor. Its low level then came up from below with a time constant near 36 ns once the reference had charged, and a 300 ns `pa_tran` at slow_hot read 0.076 dB above the 90 ns one. Halving the pull-down doubles the clamp's current and halves that time constant, and the divider resistor went from 39 to 30 kohm to lift the level back by about 20 mV. With it, `pa_tran` at 90 ns is within 0.03 dB of a 300 ns run at slow_hot and slow_cold (runs of `pa_tran` with its `tran` line changed, schematic).

## Cost

- Start-up is later by about 20 ns at slow_cold (73.8 ns against 52.8 ns), because the reference starts only when the drive arrives; the specification allows 200 ns.
- `det_acc` now gives the trim run and the first step 80 ns from the operating point in place of 24 ns, because with 24 ns the reading had not settled at slow_cold (0.42 dB against 0.15 dB with 80 ns, without mismatch). That doubles its core time (`doc/bench_time.md`).

## Results

Runs of `signoff sim` on the schematic at commit 60a9f4a; `doc/crossings.md` has every figure and the commands.

| Corner | pout at 0.8 V, before | now | Gate levels at 0.9 V, now | Idle drain current, before | now |
|---|---|---|---|---|---|
| slow_hot | 9.77 dBm | 9.76 dBm | 0.190 to 1.377 V | 1.06 uA | 0.07 uA |
| ss_bcs_hot | 9.32 dBm | 9.69 dBm | 0.196 to 1.359 V | 0.52 uA | 0.07 uA |
| tt | 10.85 dBm | 10.81 dBm | 0.209 to 1.424 V | 1.44 uA | 0.27 uA |
| fast_cold | 11.38 dBm | 11.35 dBm | 0.210 to 1.450 V | 2.00 uA | 0.84 uA |
| ff_wcs_cold | 11.25 dBm | 11.22 dBm | 0.209 to 1.472 V | 3.9 uA | 0.84 uA |
| ff_wcs_hot | 10.85 dBm | 10.80 dBm | 0.211 to 1.466 V | 221 uA | 2.14 uA |
| ff_hot_high | 10.97 dBm | 10.94 dBm | 0.213 to 1.447 V | 113 uA | 2.14 uA |

The "before" column is that of the README and `doc/crossings.md` at commit abe679a. `signoff run signoff/pa_crossings.toml` now gives 2.13 to 2.14 uA over the 30 mismatch samples of idle_drain_current_fast_hot, and 9.69 dBm for pout_passive_crossing. With the gate at pgnd, the 2.1 uA left fast and hot is the drain supply's own leakage, close to what `startup` reports with `pa_en` low.

## Limits of the design

The replica's current still follows the rppd sheet resistance and vdd, and the low level follows the logarithm of that current. The highest gate level is 1.472 V at ff_wcs_cold, 28 mV under the clamp's 1.5 V. A higher low level at the slow corners would need a clamp that tolerates more than 1.5 V from source to bulk.
