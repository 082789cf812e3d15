# Drive chain after the carrier stops

With `pa_en` high, the drive chain of `pa_top` (extracted blocks on the test board, 0.9 V drain supply, 0 dBm) did not come to rest when the carrier stopped at a zero crossing or faded out over 20 ns. Within 3 to 4 ns the input stage, the drivers and the switch toggled rail to rail at 387 to 415 MHz at tt, slow_cold, slow_hot and fast_cold, for as long as `pa_en` stayed high. The switch's drain-source voltage peaked at 5.91 V at tt in the first 100 ns after the stop and at 4.5 to 4.6 V after that, and the drain supply drew 38 to 52 mA with no input. `pa_top_hp` did the same at 1.5 V. No bench stopped the carrier while the PA was enabled.

## Cause

Two faults added up.

- The stop itself. Both AC-coupled stages of `pa_input` were self-biased at their trip points. When the carrier stopped at a zero crossing, x stood about 15 mV below the trip point, first stuck high and the switch stayed on for about 1.5 ns, which rang the drain to 5.9 V. An ideal drive showed that the drain's peak grows by about 4 V per nanosecond of extra on-time (0.2 V for 0.05 ns, 0.81 V for 0.2 ns), so no detector that acts after a missing edge can stop the first peak.
- The free-running loop. The chain's own switching made vdd against pgnd swing from 1.00 to 1.47 V near the 450 MHz resonance of the 1 nH vdd lead with the on-die decoupling. The idle chain's offset of about 0.1 V could not hold it against that bounce, so a chain that was toggling kept re-triggering itself through the vdd lead, and through the vss and pgnd returns at the gain stage's trip point. The drive sense in `pa_gate` took the toggling for drive and kept the gate reference on.

## Attempts that did not hold

The first group was tried on diagnostic copies of the stop bench whose runs were not kept, so only the reason each was dropped is given.

- An offset current into x itself, ahead of the feedback switch, made the offset rest on the switch's resistance.
- A missing-edge flag in the driver acts only after the edge is missed, so the first long on-pulse of a stop stays.
- A pull-down on the driver's mid node, a DC-coupled gain stage and trip points of the gain stage or the first driver stage moved further apart did not stop the free-running loop through the supply and ground leads.
- Four and ten times the on-die vdd decoupling in `pa_supply` moved the resonance but did not stop the loop; only an ideal vdd_quiet did.
- Drive-sense timers of 30 um rppd left too little margin against a carrier half-cycle at fast_cold.
- An offset resistor Xup of 2 um, against 2.6 um, lost the -6 dBm drive range at ss_bcs_cold.

The second group was run on copies of the `carrier_stop` and `pa_tran` decks that `signoff sim` wrote, with the extracted blocks and the sizes changed in the copy. The -6 dBm figures are at 0.8 V, where the specification asks for 9 dBm.

| Change | Result |
|---|---|
| Gain stage's pull-down Xpd at 33 kohm | after the 20 ns fade the gain stage's output dwelt near the driver's trip point and the switch took one on-pulse of 0.85 ns, 4.19 V at tt |
| Xpd at 11 kohm, whose current outweighs the step of first | fades clean at every corner, but the gain stage skipped cycles at -6 dBm at ss_bcs_cold and gave 8.74 dBm at 0 dBm at ss_bcs_hot |
| Xfb2 halved with Xpd, so the same current gives half the offset | the lower impedance at y loaded the first stage, 4.2 dBm at -6 dBm at ss_bcs_cold |
| Both feedback resistors at 20 kohm, so the bias holds through a fade | the bias still followed the fade, 4.07 V at fast_cold after the 20 ns fade |
| 10 to 30 kohm from the last stage's output, or from the driver's mid node, back to y, an offset only while the chain rests | the feedback held the chain off at -6 dBm at ss_bcs_cold; through an RC filter of about 2 ns it did the same |
| Xpd at 27 kohm with the drive sense as it was | -6 dBm held, but after the fade at tt the chain free-ran near 500 MHz, whose 1 ns half-cycles the 1.5 to 2 ns timers did not catch, 4.67 V |
| The same with timers of half the length | 4.24 V at tt, because the sense copy hovered at its trip point together with the driver and its timers charged slowly |
| The sense copy made to trip 0.1 to 0.17 V lower with a weak PMOS | its output rose too slowly to reset a timer, so hold stayed set and the PA did not start at tt |
| The same copy at 2 um and 16 um with stronger resets | fades clean, but at -6 dBm at ss_bcs_cold the copy's half-cycles outlasted the timer and hold cut the drive, 4.3 dBm with the full timers |

## Fix

- `pa_input` is offset so that each stage rests on the switch-off side. Xup draws a current into fb through Xfb, so x rests above its trip point and first low. Xpd (27 kohm) draws a current out of y, so the gain stage's output rests 0.12 to 0.22 V above the first driver stage's trip point. While disabled, x is held high.
- `pa_driver` carries the drive sense. A small copy of the first stage feeds two RC timers, one for each half-cycle, and a half-cycle that outlasts the timer sets `hold`, which is released about 3 ns after the last trip. The copy trips 40 to 80 mV below the first stage, so a chain that hovers at the first stage's trip point at the end of a fade reads as one long half-cycle and sets `hold` before the switch takes a long on-pulse. While `hold` is high, a header in series with the first stage's PMOS opens and a small NMOS pulls mid low, so the last stage's output rests low. The first stage's NMOS is 24 um, which lifts its trip point by about 20 mV and gives back the gate duty that the offsets take.
- `pa_gate` and `pa_gate_hp` take `hold` in place of their own drive sense. It turns the clamp reference off and an lv NMOS pulls the gate to pgnd in about 1 ns.

In the clean-clone `.ci/run` of commit b0f9d5a (extracted blocks), `carrier_stop` at 0.9 V gives a drain-source peak from the stop on of 3.06, 3.48, 2.90 and 3.13 V at tt, slow_cold, slow_hot and fast_cold, worst of the stop and the 20 ns fade, and the gate rests at pgnd within 1.58, 2.24, 2.16 and 1.18 ns of the carrier's end. `carrier_stop_hp` at 1.6 V keeps each device of the stack at or under 2.97 V drain-source and 2.55 V gate, and its gate rests within 2.18 ns. At the six crossings the peaks stay at or under 3.50 V (ss_bcs_cold, stop) and 3.11 V from gate to drain or source in the stack (`doc/crossings.md`). Every row that was met before the change is met in the same run, the -6 dBm drive range at ss_bcs_cold and ss_bcs_hot among them (10.46 and 9.90 dBm).
