# Published excess capacitor not reproduced

The choke-fed sizing in `becsynth/classe.py` follows *Parasitics Accommodation in the Class-E Power Amplifier Design*, Section 3.1, steps 1 to 8. Its published example (Section 4) is 1.95 GHz, 1 V, 0.5 W, r_on 100 mOhm, r_c 0.01 mOhm and L_gnd 0.2 nH, with a loaded Q of 100. The script reproduces every figure of that example except the excess-reactance capacitor C_x.

| Figure | Published | Script | Difference |
|---|---|---|---|
| R_L | 0.84 ohm | 0.8403 ohm | +0.0 % |
| C | 16.5 pF | 16.53 pF | +0.2 % |
| phi | 2.581 rad | 2.5805 rad | -0.0 % |
| I_RF | 1.09 A | 1.091 A | +0.1 % |
| I_DC | 0.58 A | 0.5805 A | +0.1 % |
| I_pk | 1.67 A | 1.671 A | +0.1 % |
| L_0 | 6.86 nH | 6.858 nH | -0.0 % |
| C_0 | 971.35 fF | 971.3 fF | -0.0 % |
| Efficiency, P_out / (V_DC I_DC) | 86.1 % | 86.13 % | +0.0 % |
| C_x | 53.69 pF | 58.40 pF | +8.8 % |

You get the script's column from this command:

```
python3 -m becsynth.classe choke --frequency 1.95e9 --vdc 1 --power 0.5 \
    --r-on 0.1 --r-c 1e-5 --l-gnd 0.2e-9 --loaded-q 100
```

## Readings tried

The script's X is -1.398 ohm, so C_x = 58.4 pF. The published 53.69 pF needs X = -1.520 ohm. Each reading below was run, and none comes within 2 % of the published value.

| Reading of Section 3.1 | C_x |
|---|---|
| Printed equations, with r_s in equation (8) read as r_on | 58.40 pF |
| Equation (8) with the three r_c terms that the printed form drops | 58.40 pF |
| V_Tcos and V_Tsin from a numerical Fourier integral of the drain voltage | 58.40 pF |
| r_c read as 10 mOhm | 58.28 pF |
| Exact periodic steady state of the same circuit (finite-feed solver, feed 3000 R_L, loaded Q 1000) | 58.44 pF |
| Iteration stopped early | 73 pF falling to 58.4 pF |

The printed V_Tcos and V_Tsin agree with the numerical integral to nine digits, also at large r_c, so they carry no misprint. Dropping any single term of them either leaves C_x near 58 pF or moves R_L and C far from their published values. The exact steady state shows that the ideal-current assumption of the section is not the cause either.

The ground return contributes -omega L_gnd = -2.450 ohm to X and leaves R_L, C and phi unchanged. The published C_x would therefore need 1.107 R_L from the rest of the circuit, which is below the lossless 1.1525 R_L, while r_on raises it (1.253 R_L here). With these losses, an L_gnd of 0.21 nH instead of 0.2 nH would give 53.69 pF.

## Resolution

The C_x case stays in `tests/test_classe.py` as a listed miss (`xfail(strict=True)`) with this analysis, and the other published figures pass within 2 %. The IP is not sized from this example. Its netlist values come from the finite-feed solver, which agrees with the printed equations when the feed is large.
