# Start-up under mismatch

The start-up bench of the sign-off run with the kit's mismatch models, 20 fixed seeds at each of the two slowest corners, 1.024 V range, on the schematic of the whole circuit. Each sample is a 10 us supply ramp, then VCORE held at 0 V from 250 us to 260 us and released. The bench reads each start's settling against its own VREF at 249 us and at 520 us, so a sample also fails when those two readings differ by more than the 0.1 % band, which means that the first start had not settled by 249 us. The nominal run without mismatch is listed first. The limits are the locked startup and startup_idle rows.

20 of 20 samples start and settle in time at slow_cold (ss, 2.7 V, -20 C, res wcs, hbt wcs), and 0 of 20 samples start and settle in time at ss_2v7_hot (ss, 2.7 V, 85 C, res wcs, hbt wcs).

Made by `make startup-mismatch` (scripts/crossings.py mismatch), 42 runs over 80 minutes, at most three at a time.

| Corner | Sample | Seed | First start (us) | Restart (us) | VREF at 249 us (V) | VREF at 520 us (V) | Idle (nA) | Status |
|---|---|---|---|---|---|---|---|---|
| slow_cold | nominal | none | 87.0 | 18.9 | 1.02648 | 1.02648 | 22.9 | met |
| slow_cold | 1 | 1 | 87.3 | 19.0 | 1.02674 | 1.02674 | 23.1 | met |
| slow_cold | 2 | 2 | 89.1 | 18.8 | 1.02627 | 1.02627 | 23.1 | met |
| slow_cold | 3 | 3 | 84.2 | 18.9 | 1.02384 | 1.02384 | 22.9 | met |
| slow_cold | 4 | 4 | 86.8 | 18.9 | 1.02965 | 1.02965 | 22.5 | met |
| slow_cold | 5 | 5 | 86.8 | 18.9 | 1.02598 | 1.02598 | 23.7 | met |
| slow_cold | 6 | 6 | 82.5 | 19.0 | 1.01743 | 1.01743 | 23.1 | met |
| slow_cold | 7 | 7 | 89.8 | 18.9 | 1.02481 | 1.02481 | 23.4 | met |
| slow_cold | 8 | 8 | 86.7 | 18.9 | 1.02313 | 1.02313 | 22.4 | met |
| slow_cold | 9 | 9 | 86.5 | 18.9 | 1.02857 | 1.02857 | 23.4 | met |
| slow_cold | 10 | 10 | 87.1 | 19.0 | 1.02591 | 1.02591 | 22.7 | met |
| slow_cold | 11 | 11 | 86.8 | 19.0 | 1.02336 | 1.02336 | 22.7 | met |
| slow_cold | 12 | 12 | 87.4 | 19.0 | 1.02635 | 1.02635 | 22.9 | met |
| slow_cold | 13 | 13 | 92.3 | 18.9 | 1.02674 | 1.02674 | 22.2 | met |
| slow_cold | 14 | 14 | 86.9 | 18.9 | 1.02195 | 1.02195 | 23.0 | met |
| slow_cold | 15 | 15 | 87.1 | 18.9 | 1.02118 | 1.02118 | 22.2 | met |
| slow_cold | 16 | 16 | 86.8 | 18.9 | 1.02738 | 1.02738 | 23.2 | met |
| slow_cold | 17 | 17 | 89.7 | 19.0 | 1.02463 | 1.02463 | 22.4 | met |
| slow_cold | 18 | 18 | 89.0 | 18.9 | 1.03138 | 1.03138 | 23.2 | met |
| slow_cold | 19 | 19 | 88.3 | 18.8 | 1.03460 | 1.03460 | 22.8 | met |
| slow_cold | 20 | 20 | 86.6 | 18.8 | 1.02661 | 1.02661 | 22.5 | met |
| ss_2v7_hot | nominal | none |  |  | 0.56878 | 0.56194 | 26.3 | failed: first start ended away from the target at 0.568776 V; second start ended away from the target at 0.561944 V; VREF at 249 us and at 520 us differ by more than 0.1 % |
| ss_2v7_hot | 1 | 1 |  |  | 0.55863 | 0.56029 | 26.5 | failed: first start ended away from the target at 0.558627 V; second start ended away from the target at 0.560288 V; VREF at 249 us and at 520 us differ by more than 0.1 % |
| ss_2v7_hot | 2 | 2 |  |  | 0.62956 | 0.58235 | 27.9 | failed: first start ended away from the target at 0.629562 V; second start ended away from the target at 0.582354 V; VREF at 249 us and at 520 us differ by more than 0.1 % |
| ss_2v7_hot | 3 | 3 |  |  | 0.54046 | 0.57185 | 27.0 | failed: first start ended away from the target at 0.540456 V; second start ended away from the target at 0.571852 V; VREF at 249 us and at 520 us differ by more than 0.1 % |
| ss_2v7_hot | 4 | 4 |  |  | 0.63963 | 0.55177 | 28.3 | failed: first start ended away from the target at 0.639634 V; second start ended away from the target at 0.551769 V; VREF at 249 us and at 520 us differ by more than 0.1 % |
| ss_2v7_hot | 5 | 5 |  |  | 0.61207 | 0.63894 | 27.7 | failed: first start ended away from the target at 0.612067 V; second start ended away from the target at 0.638943 V; VREF at 249 us and at 520 us differ by more than 0.1 % |
| ss_2v7_hot | 6 | 6 | 240.7 | 19.0 | 1.01753 | 1.01739 | 27.7 | failed: startup: settle_us 240.7 above 200 |
| ss_2v7_hot | 7 | 7 |  |  | 0.63273 | 0.63455 | 27.9 | failed: first start ended away from the target at 0.632734 V; second start ended away from the target at 0.634552 V; VREF at 249 us and at 520 us differ by more than 0.1 % |
| ss_2v7_hot | 8 | 8 |  |  | 0.53958 | 0.56543 | 25.2 | failed: first start ended away from the target at 0.539575 V; second start ended away from the target at 0.565432 V; VREF at 249 us and at 520 us differ by more than 0.1 % |
| ss_2v7_hot | 9 | 9 |  |  | 0.54443 | 0.57966 | 25.7 | failed: first start ended away from the target at 0.544427 V; second start ended away from the target at 0.579658 V; VREF at 249 us and at 520 us differ by more than 0.1 % |
| ss_2v7_hot | 10 | 10 |  |  | 0.54265 | 0.55153 | 26.2 | failed: first start ended away from the target at 0.542648 V; second start ended away from the target at 0.551532 V; VREF at 249 us and at 520 us differ by more than 0.1 % |
| ss_2v7_hot | 11 | 11 |  |  | 0.57055 | 0.62620 | 25.9 | failed: first start ended away from the target at 0.570549 V; second start ended away from the target at 0.626201 V; VREF at 249 us and at 520 us differ by more than 0.1 % |
| ss_2v7_hot | 12 | 12 |  |  | 0.60872 | 0.53919 | 28.6 | failed: first start ended away from the target at 0.608719 V; second start ended away from the target at 0.539195 V; VREF at 249 us and at 520 us differ by more than 0.1 % |
| ss_2v7_hot | 13 | 13 |  |  | 0.62813 | 0.63067 | 27.3 | failed: first start ended away from the target at 0.628134 V; second start ended away from the target at 0.630669 V; VREF at 249 us and at 520 us differ by more than 0.1 % |
| ss_2v7_hot | 14 | 14 |  |  | 0.55574 | 0.56233 | 28.6 | failed: first start ended away from the target at 0.555741 V; second start ended away from the target at 0.562328 V; VREF at 249 us and at 520 us differ by more than 0.1 % |
| ss_2v7_hot | 15 | 15 |  |  | 0.62504 | 0.59752 | 26.5 | failed: first start ended away from the target at 0.625037 V; second start ended away from the target at 0.597519 V; VREF at 249 us and at 520 us differ by more than 0.1 % |
| ss_2v7_hot | 16 | 16 |  |  | 0.57950 | 0.54203 | 30.2 | failed: first start ended away from the target at 0.579505 V; second start ended away from the target at 0.542027 V; VREF at 249 us and at 520 us differ by more than 0.1 % |
| ss_2v7_hot | 17 | 17 |  |  | 0.59127 | 0.58559 | 27.0 | failed: first start ended away from the target at 0.591268 V; second start ended away from the target at 0.585587 V; VREF at 249 us and at 520 us differ by more than 0.1 % |
| ss_2v7_hot | 18 | 18 |  |  | 0.56414 | 0.65334 | 27.8 | failed: first start ended away from the target at 0.564136 V; second start ended away from the target at 0.653337 V; VREF at 249 us and at 520 us differ by more than 0.1 % |
| ss_2v7_hot | 19 | 19 |  |  | 0.56382 | 0.57161 | 26.6 | failed: first start ended away from the target at 0.56382 V; second start ended away from the target at 0.571615 V; VREF at 249 us and at 520 us differ by more than 0.1 % |
| ss_2v7_hot | 20 | 20 |  |  | 0.54801 | 0.61253 | 26.8 | failed: first start ended away from the target at 0.548009 V; second start ended away from the target at 0.612528 V; VREF at 249 us and at 520 us differ by more than 0.1 % |
