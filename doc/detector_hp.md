# Detector records of the high-power mode

The tester steps the drain supply from 0.8 to 1.6 V in 0.2 V steps and trims the detector once at 1.4 V and 27 C. Each figure is the largest error of the five steps, in dB, from `det_acc_hp` with 10 mismatch samples at each corner (`make hp-records`, which runs `signoff sim signoff/records/pa_hp_records.toml det_acc_hp` at each corner), made from commit 337e9df with uncommitted changes. The high-power mode's blocks are schematics and the drawn shared blocks are extracted. The limit is 1.5 dB; a figure over it is marked as a miss.

| Corner | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | Worst | Mean | Sigma |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.028 | 0.016 | 0.025 | 0.012 | 0.008 | 0.016 | 0.029 | 0.013 | 0.006 | 0.025 | 0.029 | 0.018 | 0.008 |
| slow_cold | 0.210 | 0.190 | 0.207 | 0.175 | 0.196 | 0.178 | 0.182 | 0.177 | 0.183 | 0.206 | 0.210 | 0.190 | 0.013 |
| slow_hot | 0.181 | 0.179 | 0.179 | 0.179 | 0.182 | 0.182 | 0.181 | 0.181 | 0.181 | 0.179 | 0.182 | 0.180 | 0.001 |
| fast_cold | 0.196 | 0.195 | 0.196 | 0.201 | 0.203 | 0.202 | 0.209 | 0.205 | 0.202 | 0.197 | 0.209 | 0.201 | 0.004 |

## Misses

No figure is over its limit.
