The records below are written by tools/model_records.py from the model runs of
`make model-records`; do not edit them by hand.

| corner | envelope within +-1 dB of k v (mV rms) | deviation at 0.01 / 0.1 / 10 / 30 mV (dB) |
|---|---|---|
| tt | 0.0272 to 24 | -1.20 / -0.13 / -0.29 / -1.79 |
| ss_cold | 0.0424 to 21.5 | -1.33 / -0.26 / -0.33 / -2.08 |
| ff_hot | 0.0218 to 26.8 | -0.83 / -0.14 / -0.19 / -1.27 |

The model's f0 does not depend on the gain code: the code sets only the OTA's tail,
and the OTA adds only its output current at the core's input.

| code | f0 tt (Hz) | noise tt (uV rms) | f0 ss_cold (Hz) | noise ss_cold (uV rms) | f0 ff_hot (Hz) | noise ff_hot (uV rms) |
|---|---|---|---|---|---|---|
| 0 | 1016 | 279.8 | 903 | 276.3 | 1152 | 292.4 |
| 1 | 1016 | 140.1 | 903 | 138.3 | 1152 | 146.4 |
| 2 | 1016 | 93.6 | 903 | 92.4 | 1152 | 97.8 |
| 3 | 1016 | 70.3 | 903 | 69.4 | 1152 | 73.5 |
| 4 | 1016 | 56.3 | 903 | 55.6 | 1152 | 58.9 |
| 5 | 1016 | 47.0 | 903 | 46.4 | 1152 | 49.2 |
| 6 | 1016 | 40.4 | 903 | 39.9 | 1152 | 42.2 |
| 7 | 1016 | 35.4 | 903 | 35.0 | 1152 | 37.0 |
| 8 | 1016 | 31.6 | 903 | 31.2 | 1152 | 33.0 |
| 9 | 1016 | 28.5 | 903 | 28.1 | 1152 | 29.7 |
| 10 | 1016 | 25.9 | 903 | 25.6 | 1152 | 27.1 |
| 11 | 1016 | 23.8 | 903 | 23.5 | 1152 | 24.9 |
| 12 | 1016 | 22.0 | 903 | 21.8 | 1152 | 23.0 |
| 13 | 1016 | 20.5 | 903 | 20.3 | 1152 | 21.4 |
| 14 | 1016 | 19.2 | 903 | 19.0 | 1152 | 20.0 |
| 15 | 1016 | 18.0 | 903 | 17.8 | 1152 | 18.8 |
