# Output power depended on the vss return

The first cut grounded vss ideally on the test board (0.01 ohm), while vdd and vdrain had 1 nH leads and pgnd its 0.2 nH return. With a real vss return the output power at slow_hot fell, and vdd - vss at the carrier rose above the 1.5 V that the lv model card allows.

## Cause

The tapered driver returned to vss, but its supply was decoupled only to pgnd (121 pF in `pa_drvlast`). Its crowbar and gate currents therefore closed through the vss bond wires, the board and the pgnd return. Each of these ground moves shifts the edges of the slow input sine (about 4 mV/ps at 0 dBm) and of the later stages, and the second-harmonic part of the bounce moves the rising and falling edges in opposite directions. The gate's duty cycle then changes, and the class-E network is sensitive to it. Every variant below moved the output power roughly with the duty cycle of the gate.

Figures at slow_hot and 0.8 V drain supply, from `pa_tran` decks that `signoff sim signoff/pa.toml pa_tran --corner slow_hot --at vdrain=0.8` wrote, with the one change of each row made in a copy and run in ngspice (schematic, with the 2.4 mm switch of that time):

| Case | pout | Drain efficiency | Gate duty cycle | vss at the die |
|---|---|---|---|---|
| First cut, vss on 0.01 ohm | 9.24 dBm | 43.2 % | 47.0 % | 0 V |
| vss on 0.5 nH (Q 15) | 9.10 dBm | 39.0 % | 49.0 % | -0.25 to +0.16 V |
| and the driver returned to pgnd | 8.92 dBm | 39.8 % | 46.2 % | -0.19 to +0.11 V |
| vss joined to pgnd on die instead | 9.10 dBm | 43.8 % | 46.2 % | -0.02 to +0.02 V |
| 100 pF from vdd to vss instead | 8.68 dBm | 43.1 % | 44.2 % | -0.02 to +0.05 V |
| separate grounds, quiet supply, match to pgnd | 9.12 dBm | 42.5 % | 46.4 % | -0.05 to +0.05 V |
| and the second driver stage's NMOS at 192 um | 9.41 dBm | 43.5 % | 48.8 % | -0.05 to +0.05 V |

A join of vss to pgnd on die gave the quietest ground, but it would put the 0.5 nH vss wires in parallel with the 0.2 nH return that the switch and the shunt capacitor share, and the sizing assumes that return alone.

## Fix

vss leaves the die on two bond wires of its own (0.5 nH, Q 15 in `pa_fixture`), and pgnd keeps its 0.2 nH return. Only the input stage and the detector return to vss. They run from `vdd_quiet`, which `pa_supply` filters from vdd through 10.5 ohm of rsil and decouples to vss with 50 pF of MOS capacitance, so their supply follows vss and not the pgnd bounce that vdd follows. The tapered driver, the last stage, `pa_gate` and the match capacitor return to pgnd, so the driver's currents close on die through the vdd decoupling. The gate's duty cycle was then brought back near 50 % by the second driver stage's NMOS (192 um) and the last stage's NMOS (2 x 176 um).
