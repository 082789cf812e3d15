# Idle chain with matched trip points

With `pa_en` high and no drive, the self-biased input stage sits at its trip point and feeds a DC level near mid-rail into the driver. The first driver stage is made to trip 18 to 41 mV lower than the input stage (a wider NMOS), so its output sits near vss and the stages behind it rest at the rails with the last stage low. Only the input stage and the first driver stage draw crossover current.

## What happens with matched trip points

A run with the first stage's NMOS narrowed to 18 um, which matches the trip points, was made at tt with the RF source off. All stages then sat at mid-rail, where the small-signal gain from the input node to the gate is the product of four inverter gains. About 33 ns after enable the chain broke into oscillation near 0.8 GHz through the supply lead and the ground return, with the gate swinging from 0.24 to 1.47 V. The switch then drove the load with no input, and the vdd supply drew 6.9 mW.

With the first stage's NMOS at 24 um the chain already rests, and the design uses 36 um for margin against mismatch. Trip points of the input stage and the first stage (DC transfer, output equal to input):

| Corner | Input stage | First stage | Difference |
|---|---|---|---|
| tt | 0.610 V | 0.574 V | 36 mV |
| slow_cold | 0.570 V | 0.552 V | 18 mV |
| slow_hot | 0.573 V | 0.543 V | 30 mV |
| fast_cold | 0.648 V | 0.607 V | 41 mV |

The offset shifts the duty cycle by less than 1 %, because the input stage's output crosses the first stage's trip point at about 10 mV/ps. The second stage's P to N ratio trims the remaining duty error.

## Idle currents

Measured over the last 20 ns of a 100 ns transient of `pa_top` on the test board, with `pa_en` raised at 5 ns, the RF source off and the detector off:

| Corner | vdd power | vdrain power | Gate |
|---|---|---|---|
| tt | 1.62 mW | 0.6 uW | 0.37 V |
| slow_cold | 0.47 mW | below 0.1 uW | 0.32 V |
| slow_hot | 0.90 mW | 0.4 uW | 0.33 V |
| fast_cold | 2.79 mW | 0.7 uW | 0.39 V |
