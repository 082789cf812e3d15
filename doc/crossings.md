# Crossings

The crossings are the corners that the specification's ranges allow beyond the four corners of the sign-off: best-case passives against slow transistors and worst-case passives against fast ones, at both ends of the temperature range, and fast transistors at 85 C at both vdd limits. Slow and cold (ss, 1.14 V, -40 C) is the sign-off's own `slow_cold` corner. The kit moves rhigh by 25 %, rppd by 10 % and the MIM by 10 % between its corners, independently of the MOS corner.

Each bench was run once on the schematic, with the circuits as they stand since commit 5ffb0b3, with these commands from the project's root. The configurations are in `signoff/crossings/` and are not run by CI.

```
signoff sim signoff/crossings/passives.toml BENCH --corner CORNER [--at vdrain=0.8,0.9] [--samples 0]
signoff sim signoff/crossings/fast_hot.toml BENCH --corner CORNER [--at vdrain=0.8,0.9] [--samples 0]
```

| Corner | MOS, vdd, temperature, passives |
|---|---|
| ss_bcs_hot | ss, 1.14 V, 85 C, bcs |
| ss_bcs_cold | ss, 1.14 V, -40 C, bcs |
| ff_wcs_cold | ff, 1.26 V, -40 C, wcs |
| ff_wcs_hot | ff, 1.26 V, 85 C, wcs |
| ff_hot_low | ff, 1.14 V, 85 C, bcs |
| ff_hot_high | ff, 1.26 V, 85 C, bcs |

## pa_tran

| Corner | pout at 0.8 V | Drain efficiency, worst of 0.8 and 0.9 V | vds_peak at 0.9 V | zvs, worst | vdd_vss_max | lv_vds_max | Supply at 0.9 V |
|---|---|---|---|---|---|---|---|
| ss_bcs_hot | 9.32 dBm | 46.4 % | 2.60 V | 15.6 % | 1.153 V | 1.243 V | 44.3 mW |
| ss_bcs_cold | 10.08 dBm | 50.9 % | 2.80 V | 11.7 % | 1.154 V | 1.267 V | 46.4 mW |
| ff_wcs_cold | 11.25 dBm | 58.6 % | 3.16 V | 5.4 % | 1.280 V | 1.351 V | 61.0 mW |
| ff_wcs_hot | 10.85 dBm | 55.0 % | 3.00 V | 8.9 % | 1.279 V | 1.346 V | 61.0 mW |
| ff_hot_low | 10.71 dBm | 54.2 % | 2.95 V | 10.7 % | 1.156 V | 1.225 V | 52.9 mW |
| ff_hot_high | 10.97 dBm | 56.5 % | 3.04 V | 10.9 % | 1.279 V | 1.340 V | 60.4 mW |

The supply power is held to 60 mW by the specification only at tt. The output power at ss_bcs_hot meets 9 dBm but misses the 9.5 dBm aimed at before drawing, because best-case resistors lower the gate's levels (`doc/failures/pout_slow_crossing.md`). It is kept as the row pout_passive_crossing in `signoff/pa_crossings.toml`.

## startup, input_loop, det_acc

| Corner | ton | Burst drain peak | Disabled drain current | Phase margin | Detector error (no mismatch) |
|---|---|---|---|---|---|
| ss_bcs_hot | 28.2 ns | 2.32 V | 1.01 uA | 78.8 deg | 0.18 dB |
| ss_bcs_cold | 32.8 ns | 2.48 V | 2.57 uA | 72.9 deg | 0.24 dB |
| ff_wcs_cold | 33.3 ns | 3.18 V | 1.24 uA | 99.1 deg | 0.25 dB |
| ff_wcs_hot | 26.2 ns | 3.02 V | 0.98 uA | 99.7 deg | 0.19 dB |
| ff_hot_low | 18.5 ns | 2.95 V | 0.28 uA | 94.0 deg | 0.25 dB |
| ff_hot_high | 16.4 ns | 3.04 V | 0.32 uA | 97.5 deg | 0.20 dB |

`startup` runs at the corner's drain supply (0.8 V at the ss crossings, 0.9 V at the ff ones).

## no_drive

| Corner | Idle drain current | Gate at rest | Idle vdd current |
|---|---|---|---|
| ss_bcs_hot | 0.52 uA | 0.303 V | 1.14 mA |
| ss_bcs_cold | 0.03 uA | 0.300 V | 0.69 mA |
| ff_wcs_cold | 3.9 uA | 0.419 V | 2.30 mA |
| ff_wcs_hot | 221 uA | 0.429 V | 3.19 mA |
| ff_hot_low | 46 uA | 0.358 V | 2.43 mA |
| ff_hot_high | 113 uA | 0.399 V | 3.44 mA |

The idle drain current misses the project's 100 uA at ff_wcs_hot and ff_hot_high. With no carrier the restorer in `pa_gate` lets the gate rest near 0.4 V, and the 2.8 mm switch's subthreshold current rises about a decade per 100 mV there. The case is kept as the row idle_drain_current_fast_hot (10 mismatch samples at ff_hot_low, ff_hot_high and ff_wcs_hot) in `signoff/pa_crossings.toml`, and stands in `signoff/pending` until the restorer's reference is derived from an hv replica or held off until the drive toggles.
