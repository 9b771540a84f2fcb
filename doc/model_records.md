The records below are written by tools/model_records.py from the model runs named
in the `.ci/run` of 2026-12-23 on a clean clone of commit 80787a3 (the bench model of `signoff run signoff/incus.toml`); do not edit them by hand.

| corner | envelope within +-1 dB of k v (mV rms) | deviation at 0.01 / 0.1 / 10 / 30 mV (dB) |
|---|---|---|
| tt | 0.0195 to 24 | -1.85 / -0.01 / -0.30 / -1.83 |
| ss_cold | 0.0424 to 21.5 | -1.95 / -0.25 / -0.33 / -2.10 |
| ff_hot | 0.01 to 26.8 | -0.61 / +0.05 / -0.21 / -1.29 |

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| envelope deviation, 0.1 to 10 mV (dB) | 0.30 | 0.33 | 0.21 |
| model f0 (Hz) | 1016 | 903 | 1152 |
| transistors' f0, bpf_ac in the same run (Hz) | 1011 | 900 | 1154 |
| f0 error (%) | 0.45 | 0.32 | 0.16 |
| model Q | 1.441 | 1.434 | 1.458 |
| transistors' Q | 1.478 | 1.472 | 1.525 |
| I0 = sqrt(I_c1 I_a2) (nA) | 36.97 | 33.52 | 42.53 |
| damping current I_q (nA) | 25.73 | 23.44 | 29.27 |
| slope factor n | 1.505 | 1.507 | 1.506 |
| C1, node (pF) | 149.2 | 167.0 | 132.4 |
| C2, node (pF) | 148.4 | 166.2 | 131.5 |
| I_IN (nA) | 33.90 | 30.90 | 38.66 |
| compression amplitude a_c (nA) | 194 | 140 | - |
| OTA gm at code 9 (uA/V) | 1.239 | 1.160 | 1.334 |
| OTA tanh range V_lin (mV) | 81.4 | 79.0 | 86.5 |
| tail per code step (nA) | 10.088 | 9.168 | 11.537 |
| rectifier gain, positive half | 0.976 | 0.963 | 0.994 |
| rectifier gain, negative half | 1.138 | 1.094 | 1.178 |
| rectifier offset (pA) | 6.6 | 7.8 | 6.0 |
| rectifier dead zone (pA) | 2.9 | -7.8 | -1.8 |
| rectifier idle (pA) | -2.51 | -15.76 | -6.90 |
| low-pass gain at 1 nA | 1.026 | 1.035 | 1.016 |
| low-pass exponent | 0.9880 | 0.9865 | 0.9915 |
| low-pass offset (pA) | 1.48 | 1.18 | 2.34 |
| low-pass pole (Hz) | 430 | 338 | 555 |
| input noise, 700 Hz to 1.4 kHz, code 9 (uV rms) | 28.5 | 28.1 | 29.7 |

The model's f0 does not depend on the gain code: the code sets only the OTA's tail,
and the OTA adds only its output current at the core's input.

| code | f0 tt (Hz) | noise tt (uV rms) | f0 ss_cold (Hz) | noise ss_cold (uV rms) | f0 ff_hot (Hz) | noise ff_hot (uV rms) |
|---|---|---|---|---|---|---|
| 0 | 1016 | 279.6 | 903 | 276.1 | 1152 | 292.2 |
| 1 | 1016 | 140.0 | 903 | 138.3 | 1152 | 146.4 |
| 2 | 1016 | 93.5 | 903 | 92.3 | 1152 | 97.7 |
| 3 | 1016 | 70.3 | 903 | 69.4 | 1152 | 73.4 |
| 4 | 1016 | 56.3 | 903 | 55.6 | 1152 | 58.8 |
| 5 | 1016 | 47.0 | 903 | 46.4 | 1152 | 49.1 |
| 6 | 1016 | 40.4 | 903 | 39.9 | 1152 | 42.2 |
| 7 | 1016 | 35.4 | 903 | 35.0 | 1152 | 37.0 |
| 8 | 1016 | 31.5 | 903 | 31.2 | 1152 | 32.9 |
| 9 | 1016 | 28.5 | 903 | 28.1 | 1152 | 29.7 |
| 10 | 1016 | 25.9 | 903 | 25.6 | 1152 | 27.1 |
| 11 | 1016 | 23.8 | 903 | 23.5 | 1152 | 24.9 |
| 12 | 1016 | 22.0 | 903 | 21.8 | 1152 | 23.0 |
| 13 | 1016 | 20.5 | 903 | 20.3 | 1152 | 21.4 |
| 14 | 1016 | 19.2 | 903 | 19.0 | 1152 | 20.0 |
| 15 | 1016 | 18.0 | 903 | 17.8 | 1152 | 18.8 |
