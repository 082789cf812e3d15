# Output power with best-case passives against slow transistors

With the separate vss return in place, `pa_tran` at ss, vdd 1.14 V, 85 C with best-case resistors and MIM (`ss_bcs_hot`) gave 8.29 dBm at 0.8 V drain supply, against 9.12 dBm at slow_hot, and a turn-on voltage of 19.5 % of the peak. The aim before drawing is 9.5 dBm at every corner and crossing, so that the capacitance that drawing adds leaves the specification's 9 dBm standing.

## Cause

Two effects add up. The gate's duty cycle had fallen to 46.9 % once the driver returned to pgnd (see the note on the vss return). The best-case resistors also lower the gate's levels by about 40 mV at the low end and 60 mV at the high end, because the restorer in `pa_gate` sets the low level through absolute resistances (rhigh pull-down, rppd feed). The MIM tolerance alone costs little: at ss and 85 C, best-case MIM with worst-case resistors gave 9.68 dBm against 9.70 dBm with both worst-case, while best-case resistors with worst-case MIM gave 9.38 dBm.

## Attempts

Each row was run in ngspice on a copy of the deck that `signoff sim signoff/pa.toml pa_tran --corner slow_hot --at vdrain=0.8` wrote, with the corner's model sections changed to ss, res bcs, cap bcs, hbt bcs, 85 C and vdd 1.14 V (schematic). Each row adds its change to the one before unless it says otherwise.

| Attempt | ss_bcs_hot | slow_hot | Gate duty cycle |
|---|---|---|---|
| 2.4 mm switch, driver on pgnd | 8.29 dBm | 9.12 dBm | 46.9 % |
| second driver stage's NMOS 128 to 192 um | 8.70 dBm | 9.41 dBm | 48.8 % |
| shunt MIM 22 to 24 um | 8.84 dBm | | 48.6 % |
| coupling 59 to 88 pF (instead of the row above) | 9.02 dBm | | 48.6 % |
| 2.8 mm switch with 88 pF, shunt MIM 22 um | 9.26 dBm | 9.70 dBm | 49.2 % |
| and the last stage's NMOS 2 x 200 to 2 x 176 um (kept) | 9.30 dBm | 9.70 dBm | 50.5 % |
| shunt MIM 25 um | 9.27 dBm | 9.56 dBm | 50.1 % |
| shunt MIM 19 um | 9.23 dBm | 9.76 dBm | |
| series inductor 6.0 nH | 8.80 dBm (on the 24 um row) | | 48.5 % |
| series inductor 6.8 nH | 8.83 dBm (on the 24 um row) | | 48.6 % |
| driver stages scaled with the 2.8 mm switch | 9.01 dBm | | 46.3 % |

The design kept at that point gave 9.30 dBm at ss_bcs_hot, 11.89 dBm and 54.9 % at tt and 0.9 V with 54.6 mW of supply power, and a 3.18 V drain peak at fast_cold and 0.9 V. The remaining 0.2 dB against the aim was the gate's level under best-case resistors.

## Fix

The restorer's reference in `pa_gate` now comes from a diode-connected hv replica on an rppd divider, and every resistor of the restorer is rppd, so the gate's levels rest on ratios and thresholds (`doc/failures/gate_bias.md`). With it, `signoff sim signoff/crossings/passives.toml pa_tran --corner ss_bcs_hot --at vdrain=0.8,0.9` at commit 60a9f4a gives 9.69 dBm at 0.8 V, and slow_hot gives 9.76 dBm (schematic). Every corner and crossing of `doc/crossings.md` now meets the 9.5 dBm aim.
