# Load mismatch records

The PA drives a 3:1 mismatch at eight reflection phases, at 0.9 V drain supply and 0 dBm of drive, at every corner. The load is a series R-L or R-C at the carrier, with the reflection phase taken against 50 ohm at the pad. Each figure comes from `pa_tran` on the extracted core (`make mismatch`, which runs `signoff sim signoff/pa.toml pa_tran` at each corner), run on the netlists of commit b0f9d5a. The rows of `signoff/pa.toml` hold the phases of 135, 180 and 225 deg at fast_cold; the other cells are records.

The limits are the hv device's ratings: a drain-source peak of 4.5 V (its breakdown is at least 5.3 V), gate-drain and gate-source peaks of 3.3 V (its maximum gate voltage), and 1.5 V for the lv supplies and the inverter and follower outputs that the lv columns read, the clamp in `pa_gate` among them, whose source is the switch's gate. The detector's rectifier, which the columns do not read, exceeds 1.5 V with `det_en` high. The figures are read over the settled window; from the enable edge into 3:1 the switch's gate-drain exceeds 3.3 V for the first cycles at fast_cold. A figure over its limit is marked as a miss.

## tt

| Phase (deg) | Load (ohm) | Output power (dBm) | Drain efficiency (%) | Drain-source peak (V) | Gate-drain peak (V) | Gate-source peak (V) | Gate high level (V) | lv supply (V) | lv drain-source (V) |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 150.0 + j0.0 | 10.49 | 55.1 | 2.197 | 1.755 | 1.402 | 1.402 | 1.215 | 1.255 |
| 45 | 69.1 + j65.1 | 9.39 | 61.4 | 2.668 | 2.211 | 1.410 | 1.410 | 1.215 | 1.276 |
| 90 | 30.0 + j40.0 | 9.02 | 50.5 | 3.146 | 2.665 | 1.427 | 1.427 | 1.213 | 1.286 |
| 135 | 19.2 + j18.1 | 9.10 | 40.3 | 3.395 | 2.890 | 1.446 | 1.446 | 1.212 | 1.316 |
| 180 | 16.7 + j0.0 | 9.83 | 35.7 | 3.478 | 2.970 | 1.448 | 1.448 | 1.211 | 1.286 |
| 225 | 19.2 - j18.1 | 11.20 | 35.3 | 3.363 | 2.862 | 1.442 | 1.442 | 1.210 | 1.269 |
| 270 | 30.0 - j40.0 | 12.24 | 38.1 | 2.873 | 2.399 | 1.422 | 1.422 | 1.211 | 1.241 |
| 315 | 69.1 - j65.1 | 11.70 | 44.7 | 2.230 | 1.784 | 1.407 | 1.407 | 1.213 | 1.240 |

## slow_cold

| Phase (deg) | Load (ohm) | Output power (dBm) | Drain efficiency (%) | Drain-source peak (V) | Gate-drain peak (V) | Gate-source peak (V) | Gate high level (V) | lv supply (V) | lv drain-source (V) |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 150.0 + j0.0 | 10.98 | 51.2 | 2.126 | 1.697 | 1.376 | 1.376 | 1.152 | 1.218 |
| 45 | 69.1 + j65.1 | 9.74 | 61.0 | 2.495 | 2.051 | 1.384 | 1.384 | 1.153 | 1.250 |
| 90 | 30.0 + j40.0 | 9.08 | 52.3 | 3.001 | 2.526 | 1.408 | 1.408 | 1.153 | 1.288 |
| 135 | 19.2 + j18.1 | 8.89 | 39.9 | 3.307 | 2.802 | 1.432 | 1.432 | 1.152 | 1.305 |
| 180 | 16.7 + j0.0 | 9.31 | 33.4 | 3.429 | 2.898 | 1.454 | 1.454 | 1.151 | 1.344 |
| 225 | 19.2 - j18.1 | 10.42 | 31.9 | 3.380 | 2.854 | 1.450 | 1.450 | 1.150 | 1.332 |
| 270 | 30.0 - j40.0 | 11.79 | 34.1 | 3.045 | 2.561 | 1.414 | 1.414 | 1.149 | 1.251 |
| 315 | 69.1 - j65.1 | 11.88 | 40.6 | 2.406 | 1.960 | 1.387 | 1.387 | 1.150 | 1.218 |

## slow_hot

| Phase (deg) | Load (ohm) | Output power (dBm) | Drain efficiency (%) | Drain-source peak (V) | Gate-drain peak (V) | Gate-source peak (V) | Gate high level (V) | lv supply (V) | lv drain-source (V) |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 150.0 + j0.0 | 10.38 | 47.9 | 2.032 | 1.610 | 1.363 | 1.363 | 1.152 | 1.203 |
| 45 | 69.1 + j65.1 | 9.37 | 58.4 | 2.411 | 1.977 | 1.367 | 1.367 | 1.153 | 1.229 |
| 90 | 30.0 + j40.0 | 8.68 | 48.8 | 2.877 | 2.414 | 1.390 | 1.390 | 1.152 | 1.263 |
| 135 | 19.2 + j18.1 | 8.40 | 35.8 | 3.124 | 2.636 | 1.413 | 1.413 | 1.151 | 1.276 |
| 180 | 16.7 + j0.0 | 8.69 | 29.0 | 3.185 | 2.679 | 1.429 | 1.429 | 1.151 | 1.290 |
| 225 | 19.2 - j18.1 | 9.55 | 27.1 | 3.068 | 2.568 | 1.426 | 1.426 | 1.149 | 1.279 |
| 270 | 30.0 - j40.0 | 10.49 | 29.0 | 2.706 | 2.239 | 1.400 | 1.400 | 1.149 | 1.225 |
| 315 | 69.1 - j65.1 | 10.80 | 36.0 | 2.219 | 1.780 | 1.378 | 1.378 | 1.150 | 1.205 |

## fast_cold

| Phase (deg) | Load (ohm) | Output power (dBm) | Drain efficiency (%) | Drain-source peak (V) | Gate-drain peak (V) | Gate-source peak (V) | Gate high level (V) | lv supply (V) | lv drain-source (V) |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 150.0 + j0.0 | 10.04 | 59.0 | 2.369 | 1.925 | 1.413 | 1.413 | 1.278 | 1.315 |
| 45 | 69.1 + j65.1 | 9.26 | 60.6 | 2.907 | 2.445 | 1.423 | 1.423 | 1.277 | 1.324 |
| 90 | 30.0 + j40.0 | 9.22 | 50.0 | 3.359 | 2.869 | 1.440 | 1.440 | 1.275 | 1.338 |
| 135 | 19.2 + j18.1 | 9.66 | 42.9 | 3.583 | 3.083 | 1.447 | 1.447 | 1.274 | 1.323 |
| 180 | 16.7 + j0.0 | 10.84 | 40.4 | 3.653 | 3.148 | 1.448 | 1.448 | 1.274 | 1.328 |
| 225 | 19.2 - j18.1 | 12.51 | 41.4 | 3.458 | 2.962 | 1.441 | 1.441 | 1.274 | 1.315 |
| 270 | 30.0 - j40.0 | 12.75 | 44.2 | 2.722 | 2.260 | 1.422 | 1.422 | 1.276 | 1.303 |
| 315 | 69.1 - j65.1 | 11.50 | 49.6 | 2.160 | 1.720 | 1.413 | 1.413 | 1.278 | 1.304 |

## Misses

No figure is over its limit.
