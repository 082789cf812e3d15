# Load mismatch records

The PA drives a 3:1 mismatch at eight reflection phases, at 0.9 V drain supply and 0 dBm of drive, at every corner. The load is a series R-L or R-C at the carrier, with the reflection phase taken against 50 ohm at the pad. Each figure comes from `pa_tran` on the extracted core (`make mismatch`, which runs `signoff sim signoff/pa.toml pa_tran` at each corner), made from commit d65454e with uncommitted changes. The rows of `signoff/pa.toml` hold the phases of 135, 180 and 225 deg at fast_cold; the other cells are records.

The limits are the hv device's ratings: a drain-source peak of 4.5 V (its breakdown is at least 5.3 V), gate-drain and gate-source peaks of 3.3 V (its maximum gate voltage), and 1.5 V for every lv device, the clamp in `pa_gate` among them, whose source is the switch's gate. A figure over its limit is marked as a miss.

## tt

| Phase (deg) | Load (ohm) | Output power (dBm) | Drain efficiency (%) | Drain-source peak (V) | Gate-drain peak (V) | Gate-source peak (V) | Gate high level (V) | lv supply (V) | lv drain-source (V) |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 150.0 + j0.0 | 10.82 | 55.3 | 2.253 | 1.820 | 1.399 | 1.399 | 1.215 | 1.259 |
| 45 | 69.1 + j65.1 | 9.51 | 61.9 | 2.687 | 2.241 | 1.406 | 1.406 | 1.215 | 1.281 |
| 90 | 30.0 + j40.0 | 8.95 | 52.3 | 3.118 | 2.650 | 1.422 | 1.422 | 1.214 | 1.298 |
| 135 | 19.2 + j18.1 | 9.03 | 41.3 | 3.376 | 2.884 | 1.440 | 1.440 | 1.213 | 1.313 |
| 180 | 16.7 + j0.0 | 9.79 | 36.2 | 3.468 | 2.961 | 1.453 | 1.453 | 1.211 | 1.332 |
| 225 | 19.2 - j18.1 | 11.21 | 35.7 | 3.367 | 2.866 | 1.447 | 1.447 | 1.210 | 1.302 |
| 270 | 30.0 - j40.0 | 12.45 | 38.8 | 2.899 | 2.431 | 1.422 | 1.422 | 1.210 | 1.255 |
| 315 | 69.1 - j65.1 | 12.09 | 45.6 | 2.262 | 1.822 | 1.405 | 1.405 | 1.213 | 1.248 |

## slow_cold

| Phase (deg) | Load (ohm) | Output power (dBm) | Drain efficiency (%) | Drain-source peak (V) | Gate-drain peak (V) | Gate-source peak (V) | Gate high level (V) | lv supply (V) | lv drain-source (V) |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 150.0 + j0.0 | 10.91 | 51.1 | 2.121 | 1.690 | 1.380 | 1.380 | 1.152 | 1.216 |
| 45 | 69.1 + j65.1 | 9.73 | 61.1 | 2.493 | 2.050 | 1.388 | 1.388 | 1.153 | 1.250 |
| 90 | 30.0 + j40.0 | 9.10 | 52.3 | 3.008 | 2.532 | 1.413 | 1.413 | 1.152 | 1.286 |
| 135 | 19.2 + j18.1 | 8.93 | 39.8 | 3.318 | 2.812 | 1.438 | 1.438 | 1.152 | 1.300 |
| 180 | 16.7 + j0.0 | 9.34 | 33.5 | 3.439 | 2.908 | 1.458 | 1.458 | 1.151 | 1.344 |
| 225 | 19.2 - j18.1 | 10.44 | 32.0 | 3.388 | 2.866 | 1.451 | 1.451 | 1.150 | 1.317 |
| 270 | 30.0 - j40.0 | 11.78 | 34.1 | 3.049 | 2.565 | 1.417 | 1.417 | 1.149 | 1.247 |
| 315 | 69.1 - j65.1 | 11.78 | 40.4 | 2.403 | 1.956 | 1.391 | 1.391 | 1.150 | 1.211 |

## slow_hot

| Phase (deg) | Load (ohm) | Output power (dBm) | Drain efficiency (%) | Drain-source peak (V) | Gate-drain peak (V) | Gate-source peak (V) | Gate high level (V) | lv supply (V) | lv drain-source (V) |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 150.0 + j0.0 | 10.39 | 48.0 | 2.035 | 1.613 | 1.367 | 1.367 | 1.152 | 1.203 |
| 45 | 69.1 + j65.1 | 9.40 | 58.5 | 2.416 | 1.983 | 1.371 | 1.371 | 1.153 | 1.230 |
| 90 | 30.0 + j40.0 | 8.70 | 49.1 | 2.880 | 2.418 | 1.394 | 1.394 | 1.152 | 1.263 |
| 135 | 19.2 + j18.1 | 8.42 | 36.0 | 3.130 | 2.643 | 1.417 | 1.417 | 1.151 | 1.276 |
| 180 | 16.7 + j0.0 | 8.70 | 29.2 | 3.193 | 2.688 | 1.433 | 1.433 | 1.150 | 1.292 |
| 225 | 19.2 - j18.1 | 9.57 | 27.3 | 3.079 | 2.579 | 1.430 | 1.430 | 1.149 | 1.281 |
| 270 | 30.0 - j40.0 | 10.51 | 29.1 | 2.716 | 2.249 | 1.404 | 1.404 | 1.148 | 1.223 |
| 315 | 69.1 - j65.1 | 10.80 | 36.1 | 2.225 | 1.785 | 1.382 | 1.382 | 1.150 | 1.204 |

## fast_cold

| Phase (deg) | Load (ohm) | Output power (dBm) | Drain efficiency (%) | Drain-source peak (V) | Gate-drain peak (V) | Gate-source peak (V) | Gate high level (V) | lv supply (V) | lv drain-source (V) |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 150.0 + j0.0 | 10.50 | 58.5 | 2.479 | 2.049 | 1.406 | 1.406 | 1.278 | 1.322 |
| 45 | 69.1 + j65.1 | 9.32 | 62.3 | 2.907 | 2.463 | 1.414 | 1.414 | 1.277 | 1.335 |
| 90 | 30.0 + j40.0 | 9.07 | 53.1 | 3.304 | 2.841 | 1.426 | 1.426 | 1.275 | 1.342 |
| 135 | 19.2 + j18.1 | 9.55 | 44.6 | 3.548 | 3.060 | 1.444 | 1.444 | 1.274 | 1.370 |
| 180 | 16.7 + j0.0 | 10.77 | 41.4 | 3.635 | 3.140 | 1.447 | 1.447 | 1.273 | 1.338 |
| 225 | 19.2 - j18.1 | 12.57 | 42.2 | 3.472 | 2.986 | 1.440 | 1.440 | 1.273 | 1.321 |
| 270 | 30.0 - j40.0 | 13.34 | 45.9 | 2.788 | 2.338 | 1.417 | 1.417 | 1.275 | 1.304 |
| 315 | 69.1 - j65.1 | 12.20 | 50.8 | 2.249 | 1.822 | 1.406 | 1.406 | 1.277 | 1.308 |

## Misses

No figure is over its limit.
