# Output power at reduced drive, and the idle chain that oscillated

The transmitter's drive may arrive a few dB below the 0 dBm of the test board. With -6 dBm available, the 50 ohm termination leaves 0.16 V peak at the input stage. At slow_cold and 0.8 V the gate then stopped switching, and at slow_hot the output fell to 0.66 dBm with the switch turning on at 69 % of its peak drain voltage (`pa_tran` with the drive scaled, schematic with `pa_switch`, `pa_drvlast` and `det_pair` extracted, commit 83a7294).

## Cause

One self-biased inverter gives too little gain at slow_cold to square up 0.16 V. Its output also fed the first driver stage directly, and that stage's trip point sits 10 to 35 mV below the input stage's by design, so that a chain with no drive rests at the rails. The two stages return to different grounds (vss and pgnd), so the bounce between the grounds added to that offset, and a small swing no longer crossed the first stage's trip point symmetrically.

## First fix: a gain stage on pgnd, which oscillated with no drive

The first fix put a second self-biased inverter at the head of `pa_driver`, on pgnd behind a 0.6 pF MIM, as the plan proposed. It met every row at -6 dBm (10.65 dBm at slow_cold, 9.97 dBm at slow_hot), but the clean-clone `.ci/run` of commit dbacedc failed idle_drain_current at slow_cold: with `pa_en` high and no carrier the drain drew 54.8 mA. The gain stage sat at its own trip point, only 28 mV above the first driver stage's at slow_cold, so the first stage settled near mid-rail, the chain behind it turned linear, and the whole chain oscillated near 370 MHz through the supply and ground leads. The oscillation toggled the drive sense in `pa_gate`, so the switch was driven with no input. `no_drive` at the other corners, and every run with the drive on, had not shown it.

The pgnd stage amplifies the pgnd bounce of the switch and the driver directly, because its input is AC-coupled from the vss domain. Each attempt to give it a larger offset silenced the idle chain but let that bounce beat the drive at -6 dBm. These runs are `pa_tran` at slow_cold with -6 dBm and `no_drive` at slow_cold, on the decks of that CI run with the driver's schematic changed as listed.

| Change to the pgnd gain stage | Idle drain current, slow_cold | Output power, -6 dBm, slow_cold |
|---|---|---|
| none | 54.8 mA | 10.63 dBm |
| its NMOS from 12 to 8 um | 53.6 mA | -5.22 dBm |
| first driver stage's NMOS from 36 to 48 um | 53.8 mA | 3.20 dBm |
| both | 4.3 uA | 1.13 dBm |
| pull-down of 160 kohm at its input | 0.03 uA | 6.10 dBm |
| pull-down of 80 kohm at its input | 0.03 uA | -2.23 dBm |
| a 3 ohm, 100 pF snubber across vdd and pgnd | 63.3 mA | |

## Fix

The gain stage moved into `pa_input`, on vss and vdd_quiet, where the pgnd bounce reaches the chain only after its gain. By itself it made the idle chain oscillate at every corner (40 to 56 mA), because two linear stages now stood ahead of the first driver stage. A 160 kohm rhigh from its input to vss makes its output rest about 0.1 V above its trip point, the input's level times the ratio of the 20 kohm feedback resistor to the pull-down, so the offset rests on a ratio of like resistors. The first driver stage then rests firmly low with no drive, while the gain stage's square output crosses its trip point on steep edges whatever the offset. An 80 kohm pull-down, twice the offset, cost the drive range again (3.0 dBm at -6 dBm and slow_cold).

With the gain stage in `pa_input` and the 160 kohm pull-down, the schematic of both blocks gave 0.029, 0.27, 0.071 and 0.84 uA of idle drain current at slow_cold, tt, slow_hot and fast_cold, and at -6 dBm 10.31 dBm at slow_cold and 9.80 dBm at slow_hot. `pa_driver` is the two tapered stages again.

The row pout_low_drive holds -6 dBm at every corner, and the three rows with `_high_drive` in their names hold the drain-source peak and the lv stress at +3 dBm. The gain stage's loop has its own row, gain_stage_stability, from `input_loop`, and its start-up is part of the startup row. idle_drain_current holds every corner, and idle_drain_current_fast_hot holds 10 mismatch samples at three fast and hot corners.

## The drawn input stage at a crossing

With `pa_input` drawn, the crossing run at slow transistors, best-case resistors and MIM, -40 C, 0.8 V and -6 dBm gave 4.04 dBm: the gain stage skipped every other cycle or so (periods of 0.47, 1.04 and 0.54 ns at its output). The same run with `pa_input` as its schematic gave 10.42 dBm. The extracted netlist adds 22 fF of wiring from `first` to the rails and 2.4 fF from `out` to `y`, which the gain stage's gain multiplies, so the first inverter no longer drove the coupling capacitor and the gain stage's input hard enough from 0.16 V of input.

These runs are `pa_tran` at ss_bcs_cold, 0.8 V and -6 dBm on the deck of the clean-clone `.ci/run` of commit d65454e, with the extracted netlist of `pa_input` edited as listed.

| Change to the extracted `pa_input` | Output power |
|---|---|
| none (pull-down 48 um long, 160 kohm) | 4.04 dBm |
| pull-down 64 um long | 3.96 dBm |
| pull-down 96 um long | -2.87 dBm |
| coupling capacitor 24 x 24 um | 3.98 dBm |
| coupling capacitor 28 x 28 um | 3.95 dBm |
| gain stage 54/24 um | 3.75 dBm |
| first inverter 54/24 um | 10.49 dBm |
| first inverter 52/24 um (13 and 6 fingers of 4 um) | 10.48 dBm, 10.43 dBm at -7 dBm |

The first inverter is now 52/24 um, with its fingers kept at 4 um so that the drawn tiers keep their height. On the same deck it gave 9.96 dBm at slow_hot with -6 dBm, 10.80 dBm at tt with 0 dBm, 0.029 uA of idle drain current at slow_cold and ss_bcs_cold, a loop margin of 78.2 deg at slow_cold (was 70.2 deg) and an input reflection of -24.89 dB at slow_hot (`input_match` on the extracted block with the same edit). With the inverter redrawn, `signoff run signoff/pa_crossings.toml` on the extracted block gives 10.47 dBm at ss_bcs_cold and 9.88 dBm at ss_bcs_hot (SIGNOFF PASS), and the row pout_low_drive_crossing holds both.
