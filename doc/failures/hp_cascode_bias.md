# Cascode bias that did not lift the upper gate

The upper device of `pa_switch_casc` needs its gate near 2 V, above both supplies, before the drain swings fully (design review P1). Three bias circuits were tried on the first cut of `pa_top_hp` (4.0 mm lower and 4.0 mm upper device, upper gate on 5.3 pF to pgnd fed through 2 to 10 kohm). Each figure comes from a hand-run deck of `pa_top_hp` on `benches/pa_fixture.spice`, schematic, 90 ns at a 2 ps step, read over the last 11 ns at 1.5 V drain supply.

## Failures

- A rectifier on the drain's own swing (0.6 pF from the drain to a node clamped by an hv junction, a diode-connected hv NMOS into a 1.3 pF hold, started from `pa_en` through 10 kohm) never lifted the bias above its start. The start gave the upper gate about 1.1 V, the stack then barely conducted and the drain peaked at 2.38 V at tt, which left the rectified level (about 0.3 V) below the start. Output 6.5 dBm at tt.
- A cross-coupled voltage doubler from vdd with hv NMOS and hv PMOS did not pump. With both pump nodes low the cross-coupled pair stays off, so the operating point held the bias at 0.16 V and the output was -25 dBm at slow_hot. With a precharge diode on each node the bias reached 0.95 V at slow_hot: the hv NMOS needs 2.0 V on its gate to pass 1.2 V from vdd (its threshold is 0.58 V with the source at pgnd and 0.81 V with it at 1.2 V, from a DC sweep at tt), and a pump node only reached 1.43 V. Output 0.2 dBm at slow_hot.

## Cause

A rectifier on the drain can only hold what the drain already swings, and the drain swings only once the upper gate is high, so it cannot start by itself. A doubler from vdd needs recharge devices whose threshold, with body effect, stays well under vdd, and the thick-oxide device's does not.

## Fix

The doubler's recharge pair and precharge diodes are lv NMOS in an isolated p-well (the kit's deep n-well box, `isolbox`) tied to the doubler's own supply, so their threshold carries no body effect and no terminal is more than vdd from its body. The output pair is lv PMOS with its n-well on the bias. The doubler's supply is switched off with `pa_en`, so the pump nodes fall to pgnd and the output devices' junctions cannot conduct from vdd into the held bias. The bias then reached 1.82 to 2.02 V 30 ns after the enables at slow_hot, and 1.96 V at slow_hot and 2.10 V at tt in the window (schematic, same decks).
