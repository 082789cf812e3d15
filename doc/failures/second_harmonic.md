# Second harmonic of the L match

## What failed

The stretch row second_harmonic (below -30 dBc at 0.9 V) was missed at every corner: -17.2 dBc at tt, -17.7 at slow_cold, -18.0 at slow_hot and -16.6 at fast_cold (clean-clone `.ci/run` on commit 98c935e, extracted core). The model's records gave the same picture, -15.2 to -16.9 dBc at every supply ([model_records.md](../model_records.md) at commit c8f9bb5).

## Cause

The series branch's loaded Q is 1.2, at the low end of the 1 to 2.5 that the architecture allows, because the 6.4 nH of L_s (Q 15) is already the largest loss of the network. The L match ends in a shunt 0.94 pF MIM at rf_out, which at 3.9 GHz is about 43 ohm, so the output node still shows about 30 ohm to the second harmonic that the series arm passes. Raising the loaded Q to 2.5 would take about 6 dB off (the arm's reactance at 3.9 GHz roughly doubles) and cost efficiency through a longer L_s, so it cannot reach -30 dBc.

## Fix

The match capacitor became the capacitor of a series trap at the second harmonic. `python3 -m becsynth.classe trap --frequency 1.95e9 --c-shunt 0.9415e-12` gives C = 3/4 of the match capacitance, 0.706 pF, and 2.358 nH, so that the pair resonates at 3.9 GHz and still presents 0.94 pF at the carrier. The match, the series arm and the class-E sizing are unchanged. `pa_outcaps` holds the 21.65 x 21.65 um MIM (0.707 pF), `pa_top` the 2.36 nH inductor (Q 15, 1.9 ohm), and the model's top level has the same pair.

## Result

`signoff sim signoff/pa.toml pa_tran --corner CORNER --at vdrain=0.8,0.9` and `signoff sim signoff/crossings/passives.toml pa_tran` for the crossings, on the extracted core, in a working copy whose netlist lines are those of commit a3decc4:

| Corner | H2 at 0.9 V (dBc) | pout at 0.8 V (dBm) | drain efficiency, worst (%) | vds_peak at 0.9 V (V) | zvs, worst (%) |
|---|---|---|---|---|---|
| tt | -42.9 | 10.74 | 55.6 | 2.94 | 6.7 |
| slow_cold | -32.2 | 10.46 | 51.1 | 2.88 | 3.6 |
| slow_hot | -32.4 | 9.69 | 46.4 | 2.67 | 8.0 |
| fast_cold | -32.0 | 11.22 | 61.2 | 3.07 | 8.2 |
| ss_bcs_hot | -32.9 | 9.60 | 49.6 | 2.61 | 14.0 |
| ss_bcs_cold | -32.5 | 10.24 | 53.7 | 2.78 | 10.3 |
| ff_wcs_cold | -32.1 | 11.18 | 58.1 | 3.14 | 3.0 |
| ff_wcs_hot | -32.4 | 10.76 | 55.0 | 3.00 | 6.3 |

Before the trap, in the same runs at commit c6cfcce and the CI run on 98c935e, the binding figures were 9.67 dBm at slow_hot, 9.54 dBm at ss_bcs_hot, 46.7 % at slow_hot, 3.07 V at fast_cold, 3.16 V at ff_wcs_cold and zvs 9.5 % at fast_cold, 16.2 % at ss_bcs_hot. The trap moves each of them by less than 0.1 dB, 0.4 points and 30 mV, most of them for the better, and drain_efficiency_typ (stretch) at tt rises from 55.4 to 55.6 %.

The notch is sharp. At tt the MIM is at its typical value and the second harmonic falls to -43 dBc. At the other corners the MIM is at its worst or best case, which moves the notch off 3.9 GHz and leaves -32 to -33 dBc, about 2 dB inside the row. The trap costs one more 2.36 nH inductor on die, and its 1.9 ohm carries the match's 14 mA of carrier current, about 0.2 mW.
