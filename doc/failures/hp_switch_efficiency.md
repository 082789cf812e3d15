# Cascoded switch at a quarter of its output power and efficiency

The first cut of the high-power mode had a 4.0 mm lower and a 4.0 mm upper hv NMOS, both bodies on pgnd, the upper gate on 5.3 pF to pgnd fed from the doubler through 2 kohm, the network of the feed-ratio 0.5 design at 35 ohm, and vdrain decoupled by four hv MOS capacitors only. At tt and 1.5 V it gave 14.06 dBm at 25.5 % drain efficiency, with the drain peaking at 3.60 V (2.4 times the supply), and at slow_hot 11.3 dBm at 20 %. Every figure on this page comes from a hand-run deck of `pa_top_hp` on `benches/pa_fixture.spice`, schematic, 90 ns at a 2 ps step, averaged over 79 to 90 ns, at tt and 1.5 V unless named.

## Failures

| Attempt | Change from the first cut | Output (dBm) | Drain efficiency (%) | Drain peak (V) | Note |
|---|---|---|---|---|---|
| first cut | | 14.06 | 25.5 | 3.60 | 42 mW in the stack (16 upper, 27 lower), about 30 mW in the passives |
| low gate level | lower gate's low level 0.21 V in `pa_gate_hp` | 12.76 | 23.0 | 3.31 | the high level fell from 1.40 to 1.25 V with it |
| smaller stack | 2.5 + 2.5 mm, 3 + 3 mm | 12.28, 13.04 | 22.3, 23.4 | 4.00, 3.86 | r_on rose against the drive |
| 25 ohm network | `becsynth.classe` at 25 ohm, feed ratio 0.5 | 13.34 | 20.3 | 3.49 | the drain came back early and rose again before turn-on |
| stiff upper gate | 21 pF upper-gate capacitor | 14.46 | 27.4 | 3.90 | |
| MIM decoupling, body on pgnd | 59 pF MIM from vdrain to pgnd | 15.47 | 35.8 | 4.81 | upper device's drain-source 2.98 V |
| both, stiff upper gate | 21 pF and 59 pF | 15.92 | 37.6 | 5.33 | upper device's drain-source 4.12 V, over 3.3 V |

## Cause

The hv MOS decoupling left vdrain soft at the carrier. About 20 mW went between the supply pad (101 mW) and the feed inductor (81 mW), and the drain returned to about 1.6 V before turn-on, so the middle node, charged to about 1.7 V through the upper device, was discharged hard by the lower device. With the upper device's body on pgnd its threshold rose by about 0.25 V at 1.2 V of source-body bias, which cost about 20 mW in the stack once the supply was stiff. A DC sweep showed that the lower device leaks only about 4 uA at its 0.385 V low level and 1.7 V across it, so lowering that level gained nothing and only cost gate drive.

## Fix

- `pa_outcaps_hp` adds 118 pF of MIM from vdrain to pgnd (16 capacitors of 70 x 70 um) beside the hv MOS capacitors, so the feed's ripple closes on die at the carrier.
- The upper device sits in an isolated p-well (the kit's `isolbox`) with its body on its source and the deep n-well on the drain, so its threshold carries no body effect (design review P3). The p-well to deep n-well junction then sees the upper device's drain-source voltage, and the deep n-well to substrate junction the drain.
- The upper-gate capacitor is 15 pF, so the middle node stays at 2.91 V at fast_cold and 1.6 V (9.6 pF gave 3.11 V).

With these, the deck gives 15.80 dBm at 49.8 % at tt and 1.5 V, and 14.77 dBm at 45.4 % at slow_hot and 1.5 V. The sign-off figures are in the README.
