# Load mismatch records

The PA drives a 3:1 mismatch at eight reflection phases, at 0.9 V drain supply and 0 dBm of drive, at every corner. The load is a series R-L or R-C at the carrier, with the reflection phase taken against 50 ohm at the pad. Each figure comes from `pa_tran` on the extracted core (`make mismatch`, which runs `signoff sim signoff/pa.toml pa_tran` at each corner), made from commit 7ec6453 with uncommitted changes. The rows of `signoff/pa.toml` hold the phases of 135, 180 and 225 deg at fast_cold; the other cells are records.

The limits are the hv device's ratings: a drain-source peak of 4.5 V (its breakdown is at least 5.3 V), gate-drain and gate-source peaks of 3.3 V (its maximum gate voltage), and 1.5 V for the lv supplies and the inverter and follower outputs that the lv columns read, the clamp in `pa_gate` among them, whose source is the switch's gate. The detector's rectifier, which the columns do not read, exceeds 1.5 V with `det_en` high. The figures are read over the settled window; from the enable edge into 3:1 the switch's gate-drain exceeds 3.3 V for the first cycles at fast_cold. A figure over its limit is marked as a miss.

## tt

| Phase (deg) | Load (ohm) | Output power (dBm) | Drain efficiency (%) | Drain-source peak (V) | Gate-drain peak (V) | Gate-source peak (V) | Gate high level (V) | lv supply (V) | lv drain-source (V) |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 150.0 + j0.0 | 10.55 | 55.2 | 2.207 | 1.767 | 1.401 | 1.401 | 1.215 | 1.256 |
| 45 | 69.1 + j65.1 | 9.41 | 61.4 | 2.670 | 2.215 | 1.408 | 1.408 | 1.215 | 1.277 |
| 90 | 30.0 + j40.0 | 9.00 | 50.7 | 3.141 | 2.662 | 1.425 | 1.425 | 1.213 | 1.288 |
| 135 | 19.2 + j18.1 | 9.08 | 40.4 | 3.391 | 2.887 | 1.445 | 1.445 | 1.212 | 1.321 |
| 180 | 16.7 + j0.0 | 9.82 | 35.7 | 3.475 | 2.967 | 1.448 | 1.448 | 1.211 | 1.296 |
| 225 | 19.2 - j18.1 | 11.20 | 35.3 | 3.364 | 2.863 | 1.442 | 1.442 | 1.210 | 1.274 |
| 270 | 30.0 - j40.0 | 12.30 | 38.3 | 2.880 | 2.408 | 1.421 | 1.421 | 1.211 | 1.245 |
| 315 | 69.1 - j65.1 | 11.79 | 44.9 | 2.237 | 1.792 | 1.406 | 1.406 | 1.213 | 1.242 |

## slow_cold

| Phase (deg) | Load (ohm) | Output power (dBm) | Drain efficiency (%) | Drain-source peak (V) | Gate-drain peak (V) | Gate-source peak (V) | Gate high level (V) | lv supply (V) | lv drain-source (V) |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 150.0 + j0.0 | 11.05 | 51.3 | 2.133 | 1.704 | 1.375 | 1.375 | 1.152 | 1.218 |
| 45 | 69.1 + j65.1 | 9.77 | 61.1 | 2.498 | 2.056 | 1.383 | 1.383 | 1.153 | 1.250 |
| 90 | 30.0 + j40.0 | 9.08 | 52.6 | 2.998 | 2.524 | 1.408 | 1.408 | 1.152 | 1.288 |
| 135 | 19.2 + j18.1 | 8.88 | 40.1 | 3.304 | 2.801 | 1.431 | 1.431 | 1.151 | 1.305 |
| 180 | 16.7 + j0.0 | 9.30 | 33.6 | 3.427 | 2.898 | 1.453 | 1.453 | 1.151 | 1.341 |
| 225 | 19.2 - j18.1 | 10.42 | 32.0 | 3.379 | 2.853 | 1.451 | 1.451 | 1.150 | 1.336 |
| 270 | 30.0 - j40.0 | 11.81 | 34.2 | 3.049 | 2.565 | 1.415 | 1.415 | 1.149 | 1.254 |
| 315 | 69.1 - j65.1 | 11.96 | 40.9 | 2.413 | 1.968 | 1.387 | 1.387 | 1.150 | 1.221 |

## slow_hot

| Phase (deg) | Load (ohm) | Output power (dBm) | Drain efficiency (%) | Drain-source peak (V) | Gate-drain peak (V) | Gate-source peak (V) | Gate high level (V) | lv supply (V) | lv drain-source (V) |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 150.0 + j0.0 | 10.47 | 48.1 | 2.040 | 1.620 | 1.362 | 1.362 | 1.151 | 1.203 |
| 45 | 69.1 + j65.1 | 9.42 | 58.5 | 2.416 | 1.985 | 1.366 | 1.366 | 1.153 | 1.229 |
| 90 | 30.0 + j40.0 | 8.68 | 49.2 | 2.873 | 2.413 | 1.389 | 1.389 | 1.152 | 1.264 |
| 135 | 19.2 + j18.1 | 8.39 | 36.1 | 3.119 | 2.634 | 1.411 | 1.411 | 1.151 | 1.279 |
| 180 | 16.7 + j0.0 | 8.68 | 29.2 | 3.182 | 2.680 | 1.427 | 1.427 | 1.150 | 1.283 |
| 225 | 19.2 - j18.1 | 9.55 | 27.3 | 3.068 | 2.570 | 1.425 | 1.425 | 1.149 | 1.277 |
| 270 | 30.0 - j40.0 | 10.55 | 29.1 | 2.712 | 2.245 | 1.401 | 1.401 | 1.148 | 1.230 |
| 315 | 69.1 - j65.1 | 10.91 | 36.2 | 2.224 | 1.786 | 1.377 | 1.377 | 1.149 | 1.208 |

## fast_cold

| Phase (deg) | Load (ohm) | Output power (dBm) | Drain efficiency (%) | Drain-source peak (V) | Gate-drain peak (V) | Gate-source peak (V) | Gate high level (V) | lv supply (V) | lv drain-source (V) |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 150.0 + j0.0 | 10.08 | 59.0 | 2.378 | 1.936 | 1.412 | 1.412 | 1.278 | 1.316 |
| 45 | 69.1 + j65.1 | 9.26 | 60.7 | 2.906 | 2.445 | 1.422 | 1.422 | 1.277 | 1.325 |
| 90 | 30.0 + j40.0 | 9.21 | 50.1 | 3.354 | 2.866 | 1.439 | 1.439 | 1.275 | 1.343 |
| 135 | 19.2 + j18.1 | 9.65 | 43.0 | 3.580 | 3.080 | 1.446 | 1.446 | 1.274 | 1.324 |
| 180 | 16.7 + j0.0 | 10.83 | 40.4 | 3.652 | 3.148 | 1.447 | 1.447 | 1.274 | 1.328 |
| 225 | 19.2 - j18.1 | 12.53 | 41.5 | 3.463 | 2.968 | 1.440 | 1.440 | 1.274 | 1.315 |
| 270 | 30.0 - j40.0 | 12.83 | 44.4 | 2.731 | 2.270 | 1.420 | 1.420 | 1.276 | 1.303 |
| 315 | 69.1 - j65.1 | 11.58 | 49.7 | 2.168 | 1.729 | 1.411 | 1.411 | 1.278 | 1.304 |

## Misses

No figure is over its limit.
