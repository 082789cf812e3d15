# Finite feed at 30 R is not yet a choke

The finite-feed solver in `becsynth/classe.py` was expected to match the ideal choke-fed class-E values within 2 % once omega L_feed reaches 30 R. It does not. With no losses and a loaded Q of 1000, the exact periodic steady state gives these figures.

| omega L_feed / R | omega C R (ideal 0.1836) | X / R (ideal 1.1525) | P R / V_DC^2 (ideal 0.5768) |
|---|---|---|---|
| 30 | 0.2015 (+9.7 %) | 1.0914 (-5.3 %) | 0.6136 (+6.4 %) |
| 100 | 0.1891 (+3.0 %) | 1.1337 (-1.6 %) | 0.5879 (+1.9 %) |
| 150 | 0.1874 (+2.0 %) | 1.1400 (-1.1 %) | 0.5841 (+1.3 %) |
| 300 | 0.1856 (+1.1 %) | 1.1465 (-0.5 %) | 0.5804 (+0.6 %) |
| 1000 | 0.1843 (+0.4 %) | 1.1510 (-0.1 %) | 0.5777 (+0.2 %) |

## Cause

The feed inductance carries an RF current in parallel with C, and at 30 R that current is still about a tenth of the supply current. Each figure moves by roughly 1/(omega L_feed / R), so all three are within 2 % only from about 160 R.

The solver itself was checked against a scratch ngspice transient of the same network with an ideal voltage-controlled switch. At 30 R, a loaded Q of 20 and an r_on of 10 mOhm, the transient settled to -0.6 mV at turn-on, a 3.579 V peak (solver 3.579 V) and 12.04 mW from the supply (solver 12.04 mW). At the IP point (0.8 V, 50 ohm, r_on 4.1 ohm, L_gnd 0.2 nH, Q 15, loaded Q 1.5, omega L_feed = R) it settled to 0.04 mV at turn-on, a 2.494 V peak, 14.82 mA and 7.159 mW, which match the solver to four digits. The solver also reproduces the known lossless point omega L_feed = 0.732 R (omega C R 0.6848, X -0.002 R, P 1.363 V_DC^2/R).

## Resolution

The 30 R case stays in `tests/test_classe.py` as a listed miss with this analysis. The tie to the ideal values is tested at 300 R and 1000 R, the approach is tested to shrink at every step from 30 R to 1000 R, and the lossy solver is tied to the choke-fed algorithm on the published example at 3000 R, where C, X, P_out and the efficiency agree within 0.3 %.
