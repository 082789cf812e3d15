# Gate low level of the DC restorer

The gate is AC-coupled from the last driver stage through 44 pF. An lv NMOS follower, with its drain on vdd and its gate on a reference node, lifts the gate whenever it falls below one threshold under the reference, and a 5 kohm rhigh pulls the gate down. The reference is a diode-connected replica of the follower standing on a resistor divider, so it sits one threshold above the divider tap and follows the threshold over process and temperature. While `en` is low the reference is pulled to pgnd and an hv NMOS holds the gate at pgnd.

## First cut

The first cut used a 20 um follower, a replica fed from vdd through a 10 kohm rhigh with its source on a plain 7 kohm rhigh to pgnd, 1 pF on the reference and a 20 kohm pull-down. It missed in three ways:

- The low level crept up to its final value for 60 ns after the drive arrived at tt. The 20 kohm pull-down left the follower at 40 uA, deep in weak inversion, where its transconductance is small against the 33 pF on the gate.
- The reference rose with a 33 ns time constant at slow_cold, so the gate was still near 0.1 V 35 ns after the enable edge.
- The lowest point of the gate ranged from 0.17 V at slow_cold to 0.31 V at fast_cold.

## Causes

Just before each rising edge the gate dips 60 to 110 mV below its plateau, because the drain falls during the off phase and the last stage's input edge feeds through its gate-drain capacitance. The follower catches that dip in bursts of about 1 mA, while the replica runs at a steady current. The replica's feed resistor grows by 44 % at slow_cold and its headroom (vdd minus the reference) falls to 0.24 V, so the replica ran at a third of the follower's burst current density there and the gate's low point fell.

The follower's gate capacitance also kicked the reference by 0.24 V peak to peak with 1 pF on it.

## Fix

- The pull-down went to 5 kohm, which keeps the follower in moderate inversion, so it lifts the gate within a few cycles.
- The replica's source stands on a 6 kohm and 0.9 kohm divider, its feed is a 4.5 kohm rppd, and the reference has 3 pF, a time constant of 15 ns.
- The follower went to 160 um to lower its burst current density.

The gate's low level is judged as its plateau, the median of the low half-cycle, because that is what the restorer sets. The plateau sits 92 to 106 mV above the divider tap at every corner, while the dip below it depends on the drain waveform. Levels from a 120 ns transient of `pa_top` on the test board, with the 1.8 mm switch, 0 dBm drive, the detector off and vdrain at the corner's value (the last 10 ns):

| Corner | Low plateau | Lowest point | High plateau | Highest point | Duty cycle | Rise, fall (20 to 80 %) |
|---|---|---|---|---|---|---|
| tt | 0.316 V | 0.236 V | 1.377 V | 1.428 V | 50.7 % | 31 ps, 40 ps |
| slow_cold | 0.297 V | 0.185 V | 1.311 V | 1.383 V | 52.0 % | 33 ps, 47 ps |
| slow_hot | 0.286 V | 0.203 V | 1.281 V | 1.362 V | 50.4 % | 39 ps, 50 ps |
| fast_cold | 0.344 V | 0.269 V | 1.441 V | 1.484 V | 49.6 % | 23 ps, 30 ps |

The gate idles a little above its running low level, because the follower then carries only the pull-down's current. That excess drains through the pull-down with a time constant of 250 ns at tt and 350 ns at slow_cold. At slow_cold the lowest point moves from 0.25 V, when the drive arrives, to 0.18 V, and the output is within 0.6 dB of its final power 60 ns after the enable edge.

The divider tap moves by 48 mV over the corners, with vdd (1.14 to 1.26 V) and with the replica's current, and accounts for most of the 58 mV spread of the plateau. A tighter level would need a reference that follows neither.
