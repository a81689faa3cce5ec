# Time steps of the long transients

Made by `make step-compare` (scripts/step_compare.py): each long transient of the sign-off benches run at the maximum step that it had before (10 ns, and 20 ns for the settling transient that seeds the operating-point benches) and at coarser ones, bgr_core extracted with capacitance, the other leaves as transistor schematics, at the mid trim code. A bench keeps the coarsest step whose figures stay within 0.5 us of settling time and 0.5 % of peak of the finest step's. The run time is that of one single-threaded run while other runs shared the machine.

The runs of the first four benches were made while the working tree changed under them: the VDDD detector's second inverter was lengthened and the level shifters gained their enable devices between the first and the last of them, so two rows of one place can come from circuits that differ in those devices, which switch only during power-up with VDDD present. The settle rows were run afterwards, on the settling transient of 60 us, on one circuit. Every bench now runs at 200 ns: the start-up figures agree within 0.12 us of settling time and 0.03 % of peak with those at 10 ns, and the supply current, the largest VCE, the RANGE-held figures and the settled operating point agree to the digits printed.

| Bench | Corner | Range | Max step | Figures | Run time (s) |
|---|---|---|---|---|---|
| startup | tt | 0 | 10n | settle_us 30.292 / 18.21, peak_pct 35.805, restart_peak_pct 0.94437 | 790 |
| startup | tt | 1 | 10n | settle_us 30.804 / 21.824, peak_pct 4.1323, restart_peak_pct 0 | 822 |
| startup | slow_cold | 0 | 10n | settle_us 37.597 / 20.575, peak_pct 21.388, restart_peak_pct 0.70294 | 800 |
| startup | slow_cold | 1 | 10n | settle_us 39.88 / 25.247, peak_pct 3.7784, restart_peak_pct 0 | 814 |
| startup | tt | 0 | 100n | settle_us 30.305 / 18.212, peak_pct 35.792, restart_peak_pct 0.95121 | 102 |
| startup | tt | 1 | 100n | settle_us 30.787 / 21.821, peak_pct 4.1338, restart_peak_pct 0 | 106 |
| startup | slow_cold | 0 | 100n | settle_us 37.613 / 20.572, peak_pct 21.383, restart_peak_pct 0.70653 | 110 |
| startup | slow_cold | 1 | 100n | settle_us 39.893 / 25.243, peak_pct 3.782, restart_peak_pct 0 | 135 |
| startup | tt | 0 | 200n | settle_us 30.329 / 18.208, peak_pct 35.792, restart_peak_pct 0.97045 | 74 |
| startup | tt | 1 | 200n | settle_us 30.692 / 21.805, peak_pct 4.1333, restart_peak_pct 0 | 77 |
| startup | slow_cold | 0 | 200n | settle_us 37.637 / 20.571, peak_pct 21.382, restart_peak_pct 0.71886 | 85 |
| startup | slow_cold | 1 | 200n | settle_us 39.887 / 25.235, peak_pct 3.7826, restart_peak_pct 0 | 80 |
| idd | tt | 0 | 10n | idd_ua 115.3 | 286 |
| idd | tt | 0 | 100n | idd_ua 115.3 | 56 |
| idd | tt | 0 | 200n | idd_ua 115.3 | 38 |
| vce | slow_cold |  | 10n | vce_max_v 0.82973 | 183 |
| vce | slow_cold |  | 100n | vce_max_v 0.82973 | 39 |
| vce | slow_cold |  | 200n | vce_max_v 0.82973 | 42 |
| range_mid | tt |  | 10n | idd_ua 117.59, error_pct -0.014551 | 273 |
| range_mid | tt |  | 100n | idd_ua 117.59, error_pct -0.014551 | 50 |
| range_mid | tt |  | 200n | idd_ua 117.59, error_pct -0.014551 | 38 |
| settle | tt | 0 | 20n | vref_op_v 1.0239, error_pct -0.014034 | 65 |
| settle | slow_cold | 1 | 20n | vref_op_v 2.0602, error_pct 0.59585 | 62 |
| settle | tt | 0 | 100n | vref_op_v 1.0239, error_pct -0.014034 | 42 |
| settle | slow_cold | 1 | 100n | vref_op_v 2.0602, error_pct 0.59585 | 39 |
| settle | tt | 0 | 200n | vref_op_v 1.0239, error_pct -0.014034 | 39 |
| settle | slow_cold | 1 | 200n | vref_op_v 2.0602, error_pct 0.59585 | 35 |
