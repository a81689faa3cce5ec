# Trim on mismatch samples and at the passives crossings

Made by `make trim-samples` (scripts/trim_samples.py): the trim bench (caduceusref/trim_bench.py) on the whole circuit, bgr_core extracted with capacitance, ten fixed-seed mismatch samples at tt and at slow_cold and one run at each passives crossing of scripts/crossings.toml. Each cell gives the figure and, for a figure that a trim row holds, whether it meets that row's limit.

The samples were run on the circuit of commit 687a953, on a machine that other runs shared; the settling transient that seeds the operating point was shortened from 100 us to 60 us while they ran, which changes only the guesses of the operating point. Every trimmed figure of the 25 runs that gave figures meets its row: after the one-temperature trim the worst tc is 8.19 ppm/C at tt, 8.15 ppm/C at slow_cold and 14.95 ppm/C at the passives crossings, against 18 ppm/C, and after the two-temperature trim it is 1.40, 1.24 and 1.94 ppm/C against 2.5 ppm/C, with VREF at 27 C within 0.024 % of 1.024 V in both forms. One run gave no figure: slow_cold sample 1 stopped on a time step in the core during its settling transient on KLU, before any reading, and is listed as it came. A run of the same sample on the working tree before the level shifters' enable devices were added trimmed to 1.98 and 1.06 ppm/C. At the passives crossings the trimmed figures meet the rows that the untrimmed tc missed there (runs/tc_crossings.md).

| Corner | Sample | one_temp_slope_code | one_temp_error_pct | one_temp_tc_ppm | two_temp_slope_code | two_temp_level_code | two_temp_error_pct | two_temp_tc_ppm | zero_slope_margin_codes |
|---|---|---|---|---|---|---|---|---|---|
| tt | tt | 64 | -0.01403 (met) | 6.744 (met) | 69 | 23 | -0.01068 (met) | 1.337 (met) | 58.39 (met) |
| tt | tt_sample_1 | 59 | 0.00368 (met) | 7.866 (met) | 64 | 23 | 0.00661 (met) | 1.115 (met) | 62.66 (met) |
| tt | tt_sample_10 | 85 | -0.02148 (met) | 4.77 (met) | 88 | 28 | 0.009921 (met) | 1.079 (met) | 38.72 (met) |
| tt | tt_sample_2 | 49 | -5.976e-05 (met) | 5.487 (met) | 53 | 25 | 0.009993 (met) | 1.205 (met) | 52.67 (met) |
| tt | tt_sample_3 | 64 | 0.01483 (met) | 4.799 (met) | 67 | 26 | 0.002559 (met) | 0.9981 (met) | 59.78 (met) |
| tt | tt_sample_4 | 65 | 0.014 (met) | 8.187 (met) | 71 | 20 | -0.01223 (met) | 1.402 (met) | 56.31 (met) |
| tt | tt_sample_5 | 74 | 0.01275 (met) | 3.578 (met) | 76 | 28 | 0.002698 (met) | 1.095 (met) | 50.66 (met) |
| tt | tt_sample_6 | 67 | 0.02252 (met) | 6.011 (met) | 71 | 24 | 0.003732 (met) | 0.9029 (met) | 55.83 (met) |
| tt | tt_sample_7 | 56 | 0.01068 (met) | 6.813 (met) | 61 | 22 | -0.009913 (met) | 1.376 (met) | 60.74 (met) |
| tt | tt_sample_8 | 76 | 0.01284 (met) | 5.563 (met) | 80 | 24 | -0.01015 (met) | 0.9864 (met) | 47.19 (met) |
| tt | tt_sample_9 | 55 | 0.005655 (met) | 1.71 (met) | 56 | 30 | -0.00202 (met) | 0.9766 (met) | 56.15 (met) |
| slow_cold | slow_cold | 48 | 0.01192 (met) | 4.585 (met) | 44 | 39 | 0.007236 (met) | 1.239 (met) | 44.41 (met) |
| slow_cold | slow_cold_sample_1 | run failed: doAnalyses: TRAN: Timestep too small; time = 1.27355e-05, timestep = 2.5e-19: trouble with xdut.xcore.x148:npn13g2_nx_vbic-instance q.xdut.xcore.x148.qnpn13g2 |
| slow_cold | slow_cold_sample_10 | 69 | 0.01033 (met) | 6.518 (met) | 64 | 41 | 0.009159 (met) | 0.8788 (met) | 63 (met) |
| slow_cold | slow_cold_sample_2 | 33 | 0.02013 (met) | 5.764 (met) | 29 | 39 | 0.009346 (met) | 0.6165 (met) | 28.65 (met) |
| slow_cold | slow_cold_sample_3 | 47 | -0.007524 (met) | 5.082 (met) | 43 | 40 | 0.008607 (met) | 0.9467 (met) | 43.13 (met) |
| slow_cold | slow_cold_sample_4 | 48 | -0.002432 (met) | 1.726 (met) | 47 | 34 | 0.00418 (met) | 0.7762 (met) | 46.52 (met) |
| slow_cold | slow_cold_sample_5 | 57 | 0.0005142 (met) | 6.295 (met) | 52 | 41 | 0.0006806 (met) | 0.9911 (met) | 52.14 (met) |
| slow_cold | slow_cold_sample_6 | 50 | -0.003375 (met) | 3.684 (met) | 47 | 37 | -0.009054 (met) | 0.825 (met) | 47 (met) |
| slow_cold | slow_cold_sample_7 | 39 | -0.007945 (met) | 3.02 (met) | 37 | 36 | -0.0007919 (met) | 0.6282 (met) | 36.65 (met) |
| slow_cold | slow_cold_sample_8 | 59 | -0.003277 (met) | 4.336 (met) | 56 | 38 | 0.01036 (met) | 0.6007 (met) | 55.57 (met) |
| slow_cold | slow_cold_sample_9 | 38 | -0.01908 (met) | 8.147 (met) | 32 | 44 | 0.003495 (met) | 0.9261 (met) | 32.04 (met) |
| tt_res_bcs_hbt_wcs | tt_res_bcs_hbt_wcs | 38 | -0.006621 (met) | 6.085 (met) | 33 | 41 | -0.009893 (met) | 1.376 (met) | 33.34 (met) |
| tt_res_wcs_hbt_bcs | tt_res_wcs_hbt_bcs | 84 | -0.01808 (met) | 14.95 (met) | 95 | 13 | 0.005898 (met) | 1.938 (met) | 32.4 (met) |
| ss_res_bcs_hbt_wcs | ss_res_bcs_hbt_wcs | 38 | -0.01004 (met) | 6.208 (met) | 33 | 42 | 0.01166 (met) | 1.269 (met) | 33.26 (met) |
| ss_res_wcs_hbt_bcs | ss_res_wcs_hbt_bcs | 85 | 0.0232 (met) | 13.28 (met) | 94 | 15 | 0.005378 (met) | 1.167 (met) | 32.53 (met) |
