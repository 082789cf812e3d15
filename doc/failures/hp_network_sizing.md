# Class-E network of the high-power mode not sized from the stack's drain charge

The load network of `pa_top_hp` (1.43 nH feed, 1.94 pF and 5.3 nH series arm, the base mode's 35 ohm match and trap) comes from `python3 -m becsynth.classe design --frequency 1.95e9 --vdc 1.5 --load 35 --r-on 1.5 --c-oss 2.3e-12 --l-gnd 0.2e-9 --q-ind 15 --loaded-q 1.2 --feed-ratio 0.5 --isat 0.3`. Its r_on and output capacitance were first estimates, not the stack's simulated figures. The network's values at a given load, feed ratio and loaded Q do not depend on the output capacitance, which sets only the MIM share.

## Failures

The stack as built (4.0 + 4.0 mm, upper device in its isolated p-well, upper gate at 1.94 V, lower gate at its 0.34 V low level) was characterised on its own at slow_hot. Its r_on is 1.99 ohm with the lower gate at 1.37 V (1.44 ohm at tt). Its drain charge to 4.5 V, with the drain ramped from 0 in 250 ps, equals 5.07 pF; its small-signal drain capacitance at 1.95 GHz is 3.79 pF at 1.5 V and 2.83 pF at 4.5 V. These decks are DC, AC and transient runs of the stack alone, not kept in the project.

- With `--r-on 1.99 --c-oss 5.07e-12 --feed-sweep 0.45 1.0`, `becsynth.classe design` finds no design at 35, 25 or 20 ohm, because the shunt capacitance of every feed ratio is below the stack's. At 17 ohm it gives a feed ratio of 0.487, 0.675 nH feed, 1.83 nH and 4.0 pF series arm, 5.34 pF in all, 18.84 dBm and 47.9 %. That network, with an L match from 50 to 17 ohm (1.93 nH arm, trap of 1.70 pF and 0.98 nH), gave 15.86 dBm at 22.3 % at tt and 9.84 dBm at 9.9 % at slow_hot in the deck of the fix below, against 15.80 dBm at 49.8 % and 14.77 dBm at 45.4 % with the 35 ohm network.
- The small-signal capacitance is above the 35 ohm design's 2.52 pF at every drain voltage too, so no cited command reproduces the netlist from a simulated figure.

## Cause

The sizing script models the switch as an ideal switch with r_on and a fixed shunt capacitance. The stack's middle node is charged through the upper device while the drain rises and partly handed back to the drain as it falls, and the upper gate follows the drain, so the charge that the drain sees over a cycle is not a capacitance that the script can place in its shunt branch. Sized for the full charge, the network runs the stack at twice the current and three times the loss.

## Status

The 35 ohm network stays, because it measures best over the corners. The stack's r_on and charge are the figures above, and the item stands in `signoff/pending` (hp_network_sizing) until the script carries a stacked switch.
