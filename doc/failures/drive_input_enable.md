# Input stage enable and feedback switch

The input stage is an inverter biased at its trip point by a 20 kohm rhigh from its output to its input, behind a 1.5 pF coupling capacitor. While `en` is low, an NMOS holds the input at vss and a transmission gate opens the feedback path. The output then rests high, the chain behind it rests with the last stage low, and the coupling capacitor in `pa_gate` sits at 0 V with the gate pulled to pgnd.

## First cut: input and output both held high

The first cut kept the feedback resistor connected and held the output high while disabled, so the input followed it to vdd. After `en` rose, the input had to fall about 0.6 V through the feedback resistor before it reached the trip point. For those 13 ns the output was low and the last stage high. The step coupled through the gate capacitor and lifted the gate to 1.1 V, so the switch conducted from vdrain before any drive arrived.

The fix holds the input low and opens the feedback path with a transmission gate. The input now charges up to the trip point from below, the output stays high until the drive takes over, and the gate stays near the clamp level. No current flows in the feedback resistor while disabled.

## Second miss: the transmission gate at 1 um

Both halves of the transmission gate pass a mid-rail level with little overdrive. At 1 um each the gate measured 68 kohm at slow_cold, more than the feedback resistor, so the self-bias slowed and the output settled 53 ns after the enable edge at slow_cold. At 4 um each it measures the following (DC, 10 mV across, at the trip point):

| Corner | 1 um | 4 um |
|---|---|---|
| tt | 7.3 kohm | 1.4 kohm |
| slow_cold | 68 kohm | 9.1 kohm |
| slow_hot | 15 kohm | 2.8 kohm |
| fast_cold | 4.1 kohm | 0.85 kohm |

With the faster feedback path, the loop's crossover at slow_cold rose to 28 MHz, close to the pole at the inverter's output, and the phase margin fell to 53 deg. The input inverter was widened from 6/14 um to 16/36 um, which lowers its output resistance, and the coupling capacitor went from 1.0 to 1.5 pF, which lowers the crossover. The `input_loop` bench then reads the following:

| Corner | Crossover | Phase margin |
|---|---|---|
| tt | 72 MHz | 92 deg |
| slow_cold | 31 MHz | 73 deg |
| slow_hot | 51 MHz | 85 deg |
| fast_cold | 101 MHz | 98 deg |

Margins above 90 deg come from the feedforward zero of the inverter's gate-drain capacitance.
