# Output power at reduced drive

The transmitter's drive may arrive a few dB below the 0 dBm of the test board. With -6 dBm available, the 50 ohm termination leaves 0.16 V peak at the input stage. At slow_cold and 0.8 V the gate then stopped switching, and at slow_hot the output fell to 0.66 dBm with the switch turning on at 69 % of its peak drain voltage (`pa_tran` with the drive scaled, schematic with `pa_switch`, `pa_drvlast` and `det_pair` extracted, commit 83a7294).

## Cause

One self-biased inverter gives too little gain at slow_cold to square up 0.16 V. Its output also fed the first driver stage directly, and that stage's trip point sits 18 to 41 mV below the input stage's by design, so that a chain with no drive rests at the rails. The two stages return to different grounds (vss and pgnd), so the bounce between the grounds added to that offset, and a small swing no longer crossed the first stage's trip point symmetrically.

## Fix

`pa_driver` now starts with a second self-biased inverter on pgnd, behind a 0.6 pF MIM. It sits at its own trip point, so the small swing from the input stage reaches it centred, and it swings to both rails at slow_cold. Its P to N ratio of 3.3 puts its trip point well above the first stage's, so a chain with no drive still rests with the last stage low. Like the input stage, it holds its input low and opens its feedback with a transmission gate while `en` is low. Only the carrier crosses from vss to pgnd now.

The same runs with the gain stage gave 10.32 dBm at slow_cold and 9.49 dBm at slow_hot with -6 dBm of drive, and 10.77 dBm at tt with 0 dBm (10.74 dBm before). The gate-drain fix of `doc/failures/mismatch_gate_drain.md` then lifted slow_hot at -6 dBm to 9.90 dBm.

The row pout_low_drive holds -6 dBm at every corner, and the three rows with `_high_drive` in their names hold the drain-source peak and the lv stress at +3 dBm. The gain stage's loop has its own row, driver_stability, from `input_loop`, and its start-up is part of the startup row.
