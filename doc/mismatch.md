# Load mismatch records

The PA drives a 3:1 mismatch at eight reflection phases, at 0.9 V drain supply and 0 dBm of drive, at every corner. The load is a series R-L or R-C at the carrier, with the reflection phase taken against 50 ohm at the pad. Each figure comes from `pa_tran` on the extracted core (`make mismatch`, which runs `signoff sim signoff/pa.toml pa_tran` at each corner), made from commit b0ae1ff with uncommitted changes. The rows of `signoff/pa.toml` hold the phases of 135, 180 and 225 deg at fast_cold; the other cells are records.

The limits are the hv device's ratings: a drain-source peak of 4.5 V (its breakdown is at least 5.3 V), gate-drain and gate-source peaks of 3.3 V (its maximum gate voltage), and 1.5 V for every lv device. A figure over its limit is marked as a miss.

## tt

| Phase (deg) | Load (ohm) | Output power (dBm) | Drain efficiency (%) | Drain-source peak (V) | Gate-drain peak (V) | Gate-source peak (V) | lv supply (V) | lv drain-source (V) |
|---|---|---|---|---|---|---|---|---|
| 0 | 150.0 + j0.0 | 10.89 | 55.3 | 2.265 | 1.812 | 1.417 | 1.214 | 1.259 |
| 45 | 69.1 + j65.1 | 9.55 | 61.9 | 2.691 | 2.225 | 1.424 | 1.215 | 1.281 |
| 90 | 30.0 + j40.0 | 8.94 | 52.6 | 3.109 | 2.621 | 1.439 | 1.214 | 1.299 |
| 135 | 19.2 + j18.1 | 9.02 | 41.5 | 3.362 | 2.852 | 1.457 | 1.213 | 1.306 |
| 180 | 16.7 + j0.0 | 9.78 | 36.2 | 3.454 | 2.927 | 1.471 | 1.211 | 1.337 |
| 225 | 19.2 - j18.1 | 11.22 | 35.8 | 3.360 | 2.838 | 1.466 | 1.210 | 1.309 |
| 270 | 30.0 - j40.0 | 12.53 | 39.1 | 2.906 | 2.417 | 1.441 | 1.210 | 1.257 |
| 315 | 69.1 - j65.1 | 12.19 | 45.9 | 2.269 | 1.809 | 1.423 | 1.213 | 1.249 |

## slow_cold

| Phase (deg) | Load (ohm) | Output power (dBm) | Drain efficiency (%) | Drain-source peak (V) | Gate-drain peak (V) | Gate-source peak (V) | lv supply (V) | lv drain-source (V) |
|---|---|---|---|---|---|---|---|---|
| 0 | 150.0 + j0.0 | 11.08 | 51.5 | 2.139 | 1.694 | 1.393 | 1.152 | 1.219 |
| 45 | 69.1 + j65.1 | 9.81 | 61.2 | 2.508 | 2.050 | 1.401 | 1.153 | 1.252 |
| 90 | 30.0 + j40.0 | 9.08 | 52.9 | 3.000 | 2.511 | 1.425 | 1.153 | 1.290 |
| 135 | 19.2 + j18.1 | 8.88 | 40.4 | 3.303 | 2.786 | 1.448 | 1.152 | 1.307 |
| 180 | 16.7 + j0.0 | 9.31 | 33.8 | 3.428 | 2.885 | 1.470 | 1.151 | 1.342 |
| 225 | 19.2 - j18.1 | 10.45 | 32.3 | 3.388 | 2.846 | 1.468 | 1.150 | 1.335 |
| 270 | 30.0 - j40.0 | 11.87 | 34.4 | 3.065 | 2.564 | 1.432 | 1.149 | 1.253 |
| 315 | 69.1 - j65.1 | 11.95 | 41.0 | 2.419 | 1.957 | 1.405 | 1.150 | 1.216 |

## slow_hot

| Phase (deg) | Load (ohm) | Output power (dBm) | Drain efficiency (%) | Drain-source peak (V) | Gate-drain peak (V) | Gate-source peak (V) | lv supply (V) | lv drain-source (V) |
|---|---|---|---|---|---|---|---|---|
| 0 | 150.0 + j0.0 | 10.50 | 48.3 | 2.048 | 1.607 | 1.383 | 1.152 | 1.204 |
| 45 | 69.1 + j65.1 | 9.46 | 58.5 | 2.427 | 1.977 | 1.387 | 1.153 | 1.230 |
| 90 | 30.0 + j40.0 | 8.70 | 49.4 | 2.878 | 2.400 | 1.409 | 1.153 | 1.265 |
| 135 | 19.2 + j18.1 | 8.41 | 36.3 | 3.124 | 2.621 | 1.431 | 1.152 | 1.280 |
| 180 | 16.7 + j0.0 | 8.71 | 29.5 | 3.190 | 2.669 | 1.447 | 1.151 | 1.286 |
| 225 | 19.2 - j18.1 | 9.62 | 27.6 | 3.087 | 2.568 | 1.447 | 1.150 | 1.284 |
| 270 | 30.0 - j40.0 | 10.63 | 29.5 | 2.736 | 2.248 | 1.421 | 1.149 | 1.225 |
| 315 | 69.1 - j65.1 | 10.93 | 36.5 | 2.237 | 1.779 | 1.398 | 1.150 | 1.205 |

## fast_cold

| Phase (deg) | Load (ohm) | Output power (dBm) | Drain efficiency (%) | Drain-source peak (V) | Gate-drain peak (V) | Gate-source peak (V) | lv supply (V) | lv drain-source (V) |
|---|---|---|---|---|---|---|---|---|
| 0 | 150.0 + j0.0 | 10.57 | 58.3 | 2.493 | 2.040 | 1.425 | 1.277 | 1.321 |
| 45 | 69.1 + j65.1 | 9.35 | 62.3 | 2.906 | 2.440 | 1.433 | 1.276 | 1.335 |
| 90 | 30.0 + j40.0 | 9.06 | 53.3 | 3.287 | 2.803 | 1.444 | 1.275 | 1.342 |
| 135 | 19.2 + j18.1 | 9.53 | 44.5 | 3.525 | 3.017 | 1.461 | 1.274 | 1.370 |
| 180 | 16.7 + j0.0 | 10.75 | 41.3 | 3.610 | 3.094 | 1.466 | 1.273 | 1.349 |
| 225 | 19.2 - j18.1 | 12.57 | 42.1 | 3.456 | 2.948 | 1.459 | 1.272 | 1.328 |
| 270 | 30.0 - j40.0 | 13.43 | 46.2 | 2.793 | 2.320 | 1.436 | 1.274 | 1.305 |
| 315 | 69.1 - j65.1 | 12.30 | 50.9 | 2.261 | 1.812 | 1.425 | 1.276 | 1.308 |

## Misses

No figure is over its limit.
