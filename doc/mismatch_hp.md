# Load mismatch records of the high-power mode

The PA drives a 3:1 mismatch at eight reflection phases, at 1.6 V drain supply and 0 dBm of drive, at every corner. The load is a series R-L or R-C at the carrier, with the reflection phase taken against 50 ohm at the pad. Each figure comes from `pa_tran_hp` on the high-power mode's schematic with the drawn shared blocks extracted (`make hp-records`, which runs `signoff sim signoff/pa_hp.toml pa_tran_hp` at each corner), made from commit 337e9df with uncommitted changes. The rows of `signoff/pa_hp.toml` hold the phases of 135, 180 and 225 deg at fast_cold; the other cells are records.

The limits are the hv device's ratings, for each of the two stacked devices: a drain-source peak of 4.5 V (its breakdown is at least 5.3 V) and gate-drain and gate-source peaks of 3.3 V (its maximum gate voltage), and 1.5 V for every lv device, the cascode bias doubler among them. A figure over its limit is marked as a miss.

## tt

| Phase (deg) | Load (ohm) | Output power (dBm) | Drain efficiency (%) | Drain-source peak of either device (V) | Gate-drain or gate-source peak of either device (V) | lv devices (V) |
|---|---|---|---|---|---|---|
| 0 | 150.0 + j0.0 | 14.21 | 33.7 | 2.706 | 2.311 | 1.237 |
| 45 | 69.1 + j65.1 | 13.48 | 36.6 | 2.859 | 2.450 | 1.249 |
| 90 | 30.0 + j40.0 | 13.54 | 40.3 | 2.973 | 2.555 | 1.265 |
| 135 | 19.2 + j18.1 | 14.44 | 42.1 | 3.047 | 2.622 | 1.276 |
| 180 | 16.7 + j0.0 | 15.98 | 41.4 | 2.986 | 2.558 | 1.267 |
| 225 | 19.2 - j18.1 | 17.20 | 38.6 | 2.643 | 2.224 | 1.254 |
| 270 | 30.0 - j40.0 | 16.89 | 36.3 | 2.273 | 1.867 | 1.243 |
| 315 | 69.1 - j65.1 | 15.54 | 33.9 | 2.439 | 2.050 | 1.233 |

## slow_cold

| Phase (deg) | Load (ohm) | Output power (dBm) | Drain efficiency (%) | Drain-source peak of either device (V) | Gate-drain or gate-source peak of either device (V) | lv devices (V) |
|---|---|---|---|---|---|---|
| 0 | 150.0 + j0.0 | 14.73 | 41.2 | 2.324 | 1.935 | 1.197 |
| 45 | 69.1 + j65.1 | 13.91 | 45.5 | 2.578 | 2.173 | 1.223 |
| 90 | 30.0 + j40.0 | 13.77 | 45.6 | 2.770 | 2.371 | 1.255 |
| 135 | 19.2 + j18.1 | 14.40 | 42.4 | 2.864 | 2.660 | 1.272 |
| 180 | 16.7 + j0.0 | 15.61 | 38.4 | 2.778 | 2.711 | 1.250 |
| 225 | 19.2 - j18.1 | 16.56 | 34.9 | 2.416 | 2.193 | 1.225 |
| 270 | 30.0 - j40.0 | 16.52 | 35.0 | 2.105 | 1.692 | 1.215 |
| 315 | 69.1 - j65.1 | 15.76 | 37.6 | 2.029 | 1.633 | 1.200 |

## slow_hot

| Phase (deg) | Load (ohm) | Output power (dBm) | Drain efficiency (%) | Drain-source peak of either device (V) | Gate-drain or gate-source peak of either device (V) | lv devices (V) |
|---|---|---|---|---|---|---|
| 0 | 150.0 + j0.0 | 14.00 | 37.1 | 2.243 | 1.871 | 1.171 |
| 45 | 69.1 + j65.1 | 13.37 | 41.9 | 2.492 | 2.105 | 1.189 |
| 90 | 30.0 + j40.0 | 13.22 | 42.3 | 2.646 | 2.240 | 1.218 |
| 135 | 19.2 + j18.1 | 13.71 | 37.9 | 2.672 | 2.260 | 1.233 |
| 180 | 16.7 + j0.0 | 14.53 | 32.2 | 2.458 | 2.158 | 1.219 |
| 225 | 19.2 - j18.1 | 14.82 | 27.6 | 2.065 | 1.649 | 1.200 |
| 270 | 30.0 - j40.0 | 14.86 | 28.7 | 1.901 | 1.500 | 1.190 |
| 315 | 69.1 - j65.1 | 14.61 | 32.7 | 1.928 | 1.544 | 1.177 |

## fast_cold

| Phase (deg) | Load (ohm) | Output power (dBm) | Drain efficiency (%) | Drain-source peak of either device (V) | Gate-drain or gate-source peak of either device (V) | lv devices (V) |
|---|---|---|---|---|---|---|
| 0 | 150.0 + j0.0 | 13.87 | 28.3 | 3.092 | 2.686 | 1.304 |
| 45 | 69.1 + j65.1 | 13.35 | 31.1 | 3.171 | 2.759 | 1.312 |
| 90 | 30.0 + j40.0 | 13.75 | 36.7 | 3.240 | 2.827 | 1.321 |
| 135 | 19.2 + j18.1 | 15.09 | 42.9 | 3.296 | 2.880 | 1.325 |
| 180 | 16.7 + j0.0 | 17.11 | 45.9 | 3.224 | 2.808 | 1.318 |
| 225 | 19.2 - j18.1 | 18.36 | 42.6 | 2.816 | 2.409 | 1.308 |
| 270 | 30.0 - j40.0 | 17.21 | 35.8 | 2.612 | 2.210 | 1.299 |
| 315 | 69.1 - j65.1 | 15.26 | 29.8 | 2.936 | 2.544 | 1.298 |

## Misses

No figure is over its limit.
