# Detector first cut settled in 25 ns, not 10

The first cut of the detector used a 12 um / 2 um rectifier pair biased at 1 uA, 0.3 pF hold capacitors and 20 uA followers. On a stand-in testbench (a 50 ohm source whose 1.95 GHz amplitude steps as 1.5 times the drain supply, into 50 ohm and the 150 fF output pad), a 0.5 to 0.6 V step took about 25 ns to come within 0.5 mV, with a time constant near 10 ns.

## Cause

Two lags were in series, and neither was the R_a (C1 + C2 + C_h) time constant of the input bias.

- The hold capacitor charges through the rectifier, whose average resistance in weak inversion is n V_T / I, or 40 kohm at 1 uA. With 0.3 pF of hold that gives 12 ns.
- Each follower drives a 1 pF tester pad. At 20 uA its output lagged the hold node by 3 ns, and while it caught up its gate-source capacitance pushed the hold node above its final value. The reading then overshot by 3 to 4 mV and came back over 5 ns. With a 0.05 pF pad in place of the tester's 1 pF, the same circuit settled in 4 ns without overshoot.

## Fix

The rectifier current was raised to 15 uA with 74 fF of hold, the followers were raised to 60 uA each with a 1 um channel, and R_a was set to 3 kohm, which keeps R_a (C1 + C2 + C_h) near 2 ns and takes about 1 % of the output power. The same step now settles within 0.5 mV in 6.5 ns at tt and 8.2 ns at slow_hot on the stand-in. In `det_acc` on the whole circuit the reading changes by at most 0.04 mV/ns over the last 3 ns of each step at tt. At slow_hot the first two steps still carry a slow start-up tail (0.09 and 0.06 mV/ns), and the error there stays between 0.16 and 0.17 dB.
