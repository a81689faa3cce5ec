# Start-up under mismatch

The start-up bench of the sign-off run with the kit's mismatch models, 20 fixed seeds at each of the two slowest corners, 1.024 V range, on the schematic of the whole circuit. Each sample is a 10 us supply ramp, then VCORE held at 0 V from 400 us to 410 us and released. The bench reads each start's settling against its own VREF at 399 us and at 680 us, so a sample also fails when those two readings differ by more than the 0.1 % band, which means that the first start had not settled by 399 us. The nominal runs without mismatch are listed first. The limits are the locked startup and startup_idle rows.

20 of 20 samples start and settle in time at slow_cold (ss, 2.7 V, -20 C, res wcs, hbt wcs), and 20 of 20 samples start and settle in time at ss_2v7_hot (ss, 2.7 V, 85 C, res wcs, hbt wcs).

Made by `make startup-mismatch` (scripts/crossings.py mismatch), 44 runs over 46 minutes, at most three at a time.

| Corner | Sample | Seed | First start (us) | Restart (us) | VREF at 399 us (V) | VREF at 680 us (V) | Idle (nA) | Status |
|---|---|---|---|---|---|---|---|---|
| slow_cold | nominal | none | 36.9 | 19.1 | 1.02855 | 1.02855 | 22.9 | met |
| slow_cold | nominal at 85 C | none | 30.8 | 19.2 | 1.03160 | 1.03160 | 27.6 | met |
| slow_cold | 1 | 1 | 36.9 | 19.2 | 1.02825 | 1.02825 | 22.5 | met |
| slow_cold | 2 | 2 | 37.8 | 19.3 | 1.02662 | 1.02662 | 23.3 | met |
| slow_cold | 3 | 3 | 37.1 | 19.2 | 1.02531 | 1.02531 | 23.0 | met |
| slow_cold | 4 | 4 | 37.2 | 19.2 | 1.03150 | 1.03150 | 23.2 | met |
| slow_cold | 5 | 5 | 36.8 | 19.2 | 1.02656 | 1.02656 | 23.0 | met |
| slow_cold | 6 | 6 | 37.4 | 19.2 | 1.01963 | 1.01963 | 23.6 | met |
| slow_cold | 7 | 7 | 37.3 | 19.2 | 1.02535 | 1.02535 | 22.2 | met |
| slow_cold | 8 | 8 | 37.4 | 19.2 | 1.02402 | 1.02402 | 23.2 | met |
| slow_cold | 9 | 9 | 36.9 | 19.1 | 1.03072 | 1.03072 | 22.7 | met |
| slow_cold | 10 | 10 | 37.3 | 19.2 | 1.02904 | 1.02904 | 23.0 | met |
| slow_cold | 11 | 11 | 37.2 | 19.2 | 1.02904 | 1.02904 | 22.4 | met |
| slow_cold | 12 | 12 | 37.2 | 19.2 | 1.02676 | 1.02676 | 22.7 | met |
| slow_cold | 13 | 13 | 37.3 | 19.2 | 1.02696 | 1.02696 | 23.3 | met |
| slow_cold | 14 | 14 | 37.3 | 19.2 | 1.02276 | 1.02276 | 23.0 | met |
| slow_cold | 15 | 15 | 37.1 | 19.2 | 1.02478 | 1.02478 | 22.9 | met |
| slow_cold | 16 | 16 | 38.0 | 19.3 | 1.02959 | 1.02959 | 23.2 | met |
| slow_cold | 17 | 17 | 37.1 | 19.2 | 1.02647 | 1.02647 | 23.2 | met |
| slow_cold | 18 | 18 | 36.9 | 19.1 | 1.03171 | 1.03171 | 23.0 | met |
| slow_cold | 19 | 19 | 37.1 | 19.2 | 1.03390 | 1.03390 | 22.7 | met |
| slow_cold | 20 | 20 | 37.0 | 19.2 | 1.02485 | 1.02485 | 23.2 | met |
| ss_2v7_hot | nominal at 85 C | none | 30.8 | 19.2 | 1.03160 | 1.03160 | 27.6 | met |
| ss_2v7_hot | nominal | none | 30.8 | 19.2 | 1.03160 | 1.03160 | 27.6 | met |
| ss_2v7_hot | 1 | 1 | 30.8 | 19.2 | 1.03070 | 1.03070 | 27.2 | met |
| ss_2v7_hot | 2 | 2 | 31.3 | 19.3 | 1.02925 | 1.02925 | 28.0 | met |
| ss_2v7_hot | 3 | 3 | 31.0 | 19.2 | 1.02672 | 1.02672 | 27.6 | met |
| ss_2v7_hot | 4 | 4 | 31.0 | 19.2 | 1.03550 | 1.03550 | 27.9 | met |
| ss_2v7_hot | 5 | 5 | 30.8 | 19.2 | 1.02912 | 1.02912 | 27.6 | met |
| ss_2v7_hot | 6 | 6 | 31.2 | 19.3 | 1.01863 | 1.01863 | 28.2 | met |
| ss_2v7_hot | 7 | 7 | 31.1 | 19.2 | 1.02709 | 1.02709 | 26.9 | met |
| ss_2v7_hot | 8 | 8 | 31.1 | 19.2 | 1.02548 | 1.02548 | 27.9 | met |
| ss_2v7_hot | 9 | 9 | 30.8 | 19.2 | 1.03438 | 1.03438 | 27.4 | met |
| ss_2v7_hot | 10 | 10 | 31.1 | 19.2 | 1.03251 | 1.03251 | 27.6 | met |
| ss_2v7_hot | 11 | 11 | 31.0 | 19.2 | 1.03185 | 1.03185 | 27.1 | met |
| ss_2v7_hot | 12 | 12 | 30.9 | 19.2 | 1.02901 | 1.02901 | 27.4 | met |
| ss_2v7_hot | 13 | 13 | 31.0 | 19.2 | 1.02966 | 1.02966 | 28.0 | met |
| ss_2v7_hot | 14 | 14 | 31.0 | 19.2 | 1.02310 | 1.02310 | 27.7 | met |
| ss_2v7_hot | 15 | 15 | 31.0 | 19.2 | 1.02634 | 1.02634 | 27.5 | met |
| ss_2v7_hot | 16 | 16 | 31.4 | 19.3 | 1.03333 | 1.03333 | 27.8 | met |
| ss_2v7_hot | 17 | 17 | 31.0 | 19.2 | 1.02824 | 1.02824 | 27.8 | met |
| ss_2v7_hot | 18 | 18 | 30.8 | 19.2 | 1.03644 | 1.03644 | 27.7 | met |
| ss_2v7_hot | 19 | 19 | 30.8 | 19.2 | 1.03941 | 1.03941 | 27.3 | met |
| ss_2v7_hot | 20 | 20 | 30.9 | 19.2 | 1.02643 | 1.02643 | 27.8 | met |
