# Crossings of the specification's ranges

Each bench of the sign-off run, run once at each crossing of process, supply, temperature and the passive and bipolar corners that the specification's ranges allow, on the schematic of the whole circuit. The blocks are covered as the sign-off benches cover them: bgr_core, bgr_loads and bgr_amp by vref, tc and the core loop of corepm, curv_bias by corepm's curvature loop, bgr_start by startup, and ref_buffer by bufpm (100 pF, no load), bufz (100 pF, 0.5 mA sourced) and psrr. The figures are judged against the locked rows that hold at every corner and the sign-off configuration's own rows that name no corners, and a stretch row is noted but fails nothing.

Every bench that starts from an operating point must reach the state that a start-up reaches. Its VREF is held within 0.1 % of the start-up bench's VREF at 680 us on the same range and at the same temperature, and that value must agree within 0.1 % with the start-up's own reading at 399 us. The margin row gives the sg13_hv device closest to triode at the operating point (vds less the model's vdss), and fails below zero. Logic inverters, the RANGE switches and the start-up's run detector are left out of it.

Made by `make crossings` (scripts/crossings.py on scripts/crossings.toml), 81 sign-off calls over 43 minutes, at most three simulations at a time. 4 of 126 rows fail.

| Crossing | Process, supply, temperature and passives | Rows met | Rows failed |
|---|---|---|---|
| ss_2v7_hot | ss, 2.7 V, 85 C, res wcs, hbt wcs | 14 | 0 |
| ff_2v7_hot | ff, 2.7 V, 85 C, res bcs, hbt bcs | 14 | 0 |
| ff_2v7_cold | ff, 2.7 V, -20 C, res typ, hbt typ | 14 | 0 |
| ss_3v6_cold | ss, 3.6 V, -20 C, res wcs, hbt wcs | 14 | 0 |
| ff_3v6_cold | ff, 3.6 V, -20 C, res bcs, hbt bcs | 14 | 0 |
| tt_res_bcs_hbt_wcs | tt, 3.3 V, 27 C, res bcs, hbt wcs | 13 | 1 |
| tt_res_wcs_hbt_bcs | tt, 3.3 V, 27 C, res wcs, hbt bcs | 13 | 1 |
| ss_res_bcs_hbt_wcs | ss, 2.7 V, -20 C, res bcs, hbt wcs | 13 | 1 |
| ss_res_wcs_hbt_bcs | ss, 2.7 V, -20 C, res wcs, hbt bcs | 13 | 1 |

| Crossing | Bench | Conditions | Figures | VREF at the operating point (V) | Status |
|---|---|---|---|---|---|
| ss_2v7_hot | vref | iload 0.0, range 0.0 | error_pct 0.7425 | 1.03160 | met |
| ss_2v7_hot | tc | range 0.0 | tc_ppm 28.23 | 1.03160 | met |
| ss_2v7_hot | noise | range 0.0 | vn_uv 11.2 | 1.03160 | met |
| ss_2v7_hot | psrr | range 0.0 | psrr_db 56.15 | 1.03160 | met |
| ss_2v7_hot | psrr | range 1.0 | psrr_db 50.28 | 2.06319 | met |
| ss_2v7_hot | bufpm | cload 100p, iload 0.0, range 0.0 | pm_deg 69.13 | 1.03160 | met |
| ss_2v7_hot | bufz | cload 100p, iload 0.5m, range 0.0 | peaking 0.9906 | 1.03146 | met |
| ss_2v7_hot | corepm | as the bench sets | pm_deg 73.07, pm_deg 64 | 1.03160 | met |
| ss_2v7_hot | corepm | temp 85 | pm_deg 73.07, pm_deg 64 | 1.03160 | met |
| ss_2v7_hot | margin | as the bench sets | xamp.xmn_shift_sink: vds 0.421, vdsat 0.273, margin 0.148 V | 1.03160 | met |
| ss_2v7_hot | startup | range 0.0 | settle_us 30.78, settle_us 19.17, idle_na 27.6, first_final_v 1.032, second_final_v 1.032 |  | met |
| ss_2v7_hot | startup | range 0.0, temp 85 | settle_us 30.78, settle_us 19.17, idle_na 27.6, first_final_v 1.032, second_final_v 1.032 |  | met |
| ss_2v7_hot | startup | range 1.0 | settle_us 30.13, settle_us 25.41, idle_na 27.6, first_final_v 2.063, second_final_v 2.063 |  | met |
| ss_2v7_hot | startup | range 1.0, temp 85 | settle_us 30.13, settle_us 25.41, idle_na 27.6, first_final_v 2.063, second_final_v 2.063 |  | met |
| ff_2v7_hot | vref | iload 0.0, range 0.0 | error_pct -0.8999 | 1.01479 | met |
| ff_2v7_hot | tc | range 0.0 | tc_ppm 29.7 | 1.01479 | met |
| ff_2v7_hot | noise | range 0.0 | vn_uv 10.27 | 1.01479 | met |
| ff_2v7_hot | psrr | range 0.0 | psrr_db 59.49 | 1.01479 | met |
| ff_2v7_hot | psrr | range 1.0 | psrr_db 53.66 | 2.02955 | met |
| ff_2v7_hot | bufpm | cload 100p, iload 0.0, range 0.0 | pm_deg 65.04 | 1.01479 | met |
| ff_2v7_hot | bufz | cload 100p, iload 0.5m, range 0.0 | peaking 1.041 | 1.01461 | met |
| ff_2v7_hot | corepm | as the bench sets | pm_deg 65.82, pm_deg 66.55 | 1.01479 | met |
| ff_2v7_hot | corepm | temp 85 | pm_deg 65.82, pm_deg 66.55 | 1.01479 | met |
| ff_2v7_hot | margin | as the bench sets | xamp.xmn_shift_sink: vds 0.475, vdsat 0.287, margin 0.187 V | 1.01479 | met |
| ff_2v7_hot | startup | range 0.0 | settle_us 26.38, settle_us 15.29, idle_na 34.62, first_final_v 1.015, second_final_v 1.015 |  | met |
| ff_2v7_hot | startup | range 0.0, temp 85 | settle_us 26.38, settle_us 15.29, idle_na 34.62, first_final_v 1.015, second_final_v 1.015 |  | met |
| ff_2v7_hot | startup | range 1.0 | settle_us 25.7, settle_us 19.11, idle_na 34.62, first_final_v 2.03, second_final_v 2.03 |  | met |
| ff_2v7_hot | startup | range 1.0, temp 85 | settle_us 25.7, settle_us 19.11, idle_na 34.62, first_final_v 2.03, second_final_v 2.03 |  | met |
| ff_2v7_cold | vref | iload 0.0, range 0.0 | error_pct -0.1749 | 1.02221 | met |
| ff_2v7_cold | tc | range 0.0 | tc_ppm 7.413 | 1.02221 | met |
| ff_2v7_cold | noise | range 0.0 | vn_uv 8.139 | 1.02221 | met |
| ff_2v7_cold | psrr | range 0.0 | psrr_db 58.7 | 1.02221 | met |
| ff_2v7_cold | psrr | range 1.0 | psrr_db 52.86 | 2.04441 | met |
| ff_2v7_cold | bufpm | cload 100p, iload 0.0, range 0.0 | pm_deg 65.27 | 1.02221 | met |
| ff_2v7_cold | bufz | cload 100p, iload 0.5m, range 0.0 | peaking 0.9994 | 1.02211 | met |
| ff_2v7_cold | corepm | as the bench sets | pm_deg 68.59, pm_deg 62.03 | 1.02221 | met |
| ff_2v7_cold | corepm | temp 85 | pm_deg 69.26, pm_deg 64.45 | 1.02141 | met |
| ff_2v7_cold | margin | as the bench sets | xloads.xmp_mirror_b: vds 0.340, vdsat 0.211, margin 0.129 V | 1.02221 | met |
| ff_2v7_cold | startup | range 0.0 | settle_us 33.34, settle_us 17.16, idle_na 26.09, first_final_v 1.022, second_final_v 1.022 |  | met |
| ff_2v7_cold | startup | range 0.0, temp 85 | settle_us 27.94, settle_us 17.22, idle_na 31.36, first_final_v 1.021, second_final_v 1.021 |  | met |
| ff_2v7_cold | startup | range 1.0 | settle_us 33.67, settle_us 21.67, idle_na 26.09, first_final_v 2.044, second_final_v 2.044 |  | met |
| ff_2v7_cold | startup | range 1.0, temp 85 | settle_us 26.61, settle_us 21.96, idle_na 31.36, first_final_v 2.043, second_final_v 2.043 |  | met |
| ss_3v6_cold | vref | iload 0.0, range 0.0 | error_pct 0.446 | 1.02857 | met |
| ss_3v6_cold | tc | range 0.0 | tc_ppm 28.21 | 1.02857 | met |
| ss_3v6_cold | noise | range 0.0 | vn_uv 8.617 | 1.02857 | met |
| ss_3v6_cold | psrr | range 0.0 | psrr_db 58.23 | 1.02857 | met |
| ss_3v6_cold | psrr | range 1.0 | psrr_db 52.41 | 2.05712 | met |
| ss_3v6_cold | bufpm | cload 100p, iload 0.0, range 0.0 | pm_deg 67.92 | 1.02857 | met |
| ss_3v6_cold | bufz | cload 100p, iload 0.5m, range 0.0 | peaking 0.9847 | 1.02848 | met |
| ss_3v6_cold | corepm | as the bench sets | pm_deg 70.21, pm_deg 61.58 | 1.02857 | met |
| ss_3v6_cold | corepm | temp 85 | pm_deg 70.81, pm_deg 63.95 | 1.03162 | met |
| ss_3v6_cold | margin | as the bench sets | xamp.xmn_shift_sink: vds 0.347, vdsat 0.264, margin 0.083 V | 1.02857 | met |
| ss_3v6_cold | startup | range 0.0 | settle_us 34.61, settle_us 19.03, idle_na 35.35, first_final_v 1.029, second_final_v 1.029 |  | met |
| ss_3v6_cold | startup | range 0.0, temp 85 | settle_us 28.77, settle_us 19.07, idle_na 41.24, first_final_v 1.032, second_final_v 1.032 |  | met |
| ss_3v6_cold | startup | range 1.0 | settle_us 37.41, settle_us 24.78, idle_na 35.35, first_final_v 2.057, second_final_v 2.057 |  | met |
| ss_3v6_cold | startup | range 1.0, temp 85 | settle_us 28.82, settle_us 25.15, idle_na 41.24, first_final_v 2.063, second_final_v 2.063 |  | met |
| ff_3v6_cold | vref | iload 0.0, range 0.0 | error_pct -0.5884 | 1.01798 | met |
| ff_3v6_cold | tc | range 0.0 | tc_ppm 29.69 | 1.01798 | met |
| ff_3v6_cold | noise | range 0.0 | vn_uv 7.929 | 1.01798 | met |
| ff_3v6_cold | psrr | range 0.0 | psrr_db 61.43 | 1.01798 | met |
| ff_3v6_cold | psrr | range 1.0 | psrr_db 55.66 | 2.03594 | met |
| ff_3v6_cold | bufpm | cload 100p, iload 0.0, range 0.0 | pm_deg 63.7 | 1.01798 | met |
| ff_3v6_cold | bufz | cload 100p, iload 0.5m, range 0.0 | peaking 1.028 | 1.01787 | met |
| ff_3v6_cold | corepm | as the bench sets | pm_deg 63.38, pm_deg 64.12 | 1.01798 | met |
| ff_3v6_cold | corepm | temp 85 | pm_deg 63.86, pm_deg 66.52 | 1.01481 | met |
| ff_3v6_cold | margin | as the bench sets | xamp.xmn_shift_sink: vds 0.410, vdsat 0.278, margin 0.132 V | 1.01798 | met |
| ff_3v6_cold | startup | range 0.0 | settle_us 29.44, settle_us 15.12, idle_na 44.02, first_final_v 1.018, second_final_v 1.018 |  | met |
| ff_3v6_cold | startup | range 0.0, temp 85 | settle_us 24.64, settle_us 15.14, idle_na 51.15, first_final_v 1.015, second_final_v 1.015 |  | met |
| ff_3v6_cold | startup | range 1.0 | settle_us 29.56, settle_us 18.62, idle_na 44.02, first_final_v 2.036, second_final_v 2.036 |  | met |
| ff_3v6_cold | startup | range 1.0, temp 85 | settle_us 24.14, settle_us 18.9, idle_na 51.15, first_final_v 2.03, second_final_v 2.03 |  | met |
| tt_res_bcs_hbt_wcs | vref | iload 0.0, range 0.0 | error_pct 0.9336 | 1.03356 | met |
| tt_res_bcs_hbt_wcs | tc | range 0.0 | tc_ppm 42.29 | 1.03356 | failed: tc: tc_ppm 42.29 above 40 |
| tt_res_bcs_hbt_wcs | noise | range 0.0 | vn_uv 9.242 | 1.03356 | met |
| tt_res_bcs_hbt_wcs | psrr | range 0.0 | psrr_db 59.53 | 1.03356 | met |
| tt_res_bcs_hbt_wcs | psrr | range 1.0 | psrr_db 53.7 | 2.06711 | met |
| tt_res_bcs_hbt_wcs | bufpm | cload 100p, iload 0.0, range 0.0 | pm_deg 66.82 | 1.03356 | met |
| tt_res_bcs_hbt_wcs | bufz | cload 100p, iload 0.5m, range 0.0 | peaking 1.009 | 1.03344 | met |
| tt_res_bcs_hbt_wcs | corepm | as the bench sets | pm_deg 67.22, pm_deg 65.45 | 1.03356 | met |
| tt_res_bcs_hbt_wcs | corepm | temp 85 | pm_deg 67.53, pm_deg 66.89 | 1.03612 | met |
| tt_res_bcs_hbt_wcs | margin | as the bench sets | xamp.xmn_shift_sink: vds 0.410, vdsat 0.289, margin 0.121 V | 1.03356 | met |
| tt_res_bcs_hbt_wcs | startup | range 0.0 | settle_us 28.09, settle_us 15.75, idle_na 41.33, first_final_v 1.034, second_final_v 1.034 |  | met |
| tt_res_bcs_hbt_wcs | startup | range 0.0, temp 85 | settle_us 25.91, settle_us 15.85, idle_na 44.66, first_final_v 1.036, second_final_v 1.036 |  | met |
| tt_res_bcs_hbt_wcs | startup | range 1.0 | settle_us 29.19, settle_us 20.18, idle_na 41.33, first_final_v 2.067, second_final_v 2.067 |  | met |
| tt_res_bcs_hbt_wcs | startup | range 1.0, temp 85 | settle_us 26.12, settle_us 20.43, idle_na 44.66, first_final_v 2.072, second_final_v 2.072 |  | met |
| tt_res_wcs_hbt_bcs | vref | iload 0.0, range 0.0 | error_pct -1.085 | 1.01289 | met |
| tt_res_wcs_hbt_bcs | tc | range 0.0 | tc_ppm 44.88 | 1.01289 | failed: tc: tc_ppm 44.88 above 40 |
| tt_res_wcs_hbt_bcs | noise | range 0.0 | vn_uv 9.537 | 1.01289 | met |
| tt_res_wcs_hbt_bcs | psrr | range 0.0 | psrr_db 58.77 | 1.01289 | met |
| tt_res_wcs_hbt_bcs | psrr | range 1.0 | psrr_db 52.97 | 2.02577 | met |
| tt_res_wcs_hbt_bcs | bufpm | cload 100p, iload 0.0, range 0.0 | pm_deg 66.95 | 1.01289 | met |
| tt_res_wcs_hbt_bcs | bufz | cload 100p, iload 0.5m, range 0.0 | peaking 0.9991 | 1.01278 | met |
| tt_res_wcs_hbt_bcs | corepm | as the bench sets | pm_deg 68.53, pm_deg 61.92 | 1.01289 | met |
| tt_res_wcs_hbt_bcs | corepm | temp 85 | pm_deg 68.74, pm_deg 63.53 | 1.01016 | met |
| tt_res_wcs_hbt_bcs | margin | as the bench sets | xamp.xmn_shift_sink: vds 0.399, vdsat 0.270, margin 0.129 V | 1.01289 | met |
| tt_res_wcs_hbt_bcs | startup | range 0.0 | settle_us 31.04, settle_us 18.17, idle_na 34.05, first_final_v 1.013, second_final_v 1.013 |  | met |
| tt_res_wcs_hbt_bcs | startup | range 0.0, temp 85 | settle_us 28.55, settle_us 18.34, idle_na 36.98, first_final_v 1.01, second_final_v 1.01 |  | met |
| tt_res_wcs_hbt_bcs | startup | range 1.0 | settle_us 31.85, settle_us 23.12, idle_na 34.05, first_final_v 2.026, second_final_v 2.026 |  | met |
| tt_res_wcs_hbt_bcs | startup | range 1.0, temp 85 | settle_us 27.66, settle_us 23.45, idle_na 36.98, first_final_v 2.02, second_final_v 2.02 |  | met |
| ss_res_bcs_hbt_wcs | vref | iload 0.0, range 0.0 | error_pct 0.7329 | 1.03150 | met |
| ss_res_bcs_hbt_wcs | tc | range 0.0 | tc_ppm 42.36 | 1.03150 | failed: tc: tc_ppm 42.36 above 40 |
| ss_res_bcs_hbt_wcs | noise | range 0.0 | vn_uv 8.245 | 1.03150 | met |
| ss_res_bcs_hbt_wcs | psrr | range 0.0 | psrr_db 58.38 | 1.03150 | met |
| ss_res_bcs_hbt_wcs | psrr | range 1.0 | psrr_db 52.51 | 2.06300 | met |
| ss_res_bcs_hbt_wcs | bufpm | cload 100p, iload 0.0, range 0.0 | pm_deg 65.73 | 1.03150 | met |
| ss_res_bcs_hbt_wcs | bufz | cload 100p, iload 0.5m, range 0.0 | peaking 1.006 | 1.03141 | met |
| ss_res_bcs_hbt_wcs | corepm | as the bench sets | pm_deg 68.57, pm_deg 65.44 | 1.03150 | met |
| ss_res_bcs_hbt_wcs | corepm | temp 85 | pm_deg 69.42, pm_deg 67.62 | 1.03610 | met |
| ss_res_bcs_hbt_wcs | margin | as the bench sets | xcurv.xmn_ref: vds 0.268, vdsat 0.162, margin 0.106 V | 1.03150 | met |
| ss_res_bcs_hbt_wcs | startup | range 0.0 | settle_us 33.09, settle_us 15.93, idle_na 27.92, first_final_v 1.032, second_final_v 1.032 |  | met |
| ss_res_bcs_hbt_wcs | startup | range 0.0, temp 85 | settle_us 27.85, settle_us 15.99, idle_na 33.26, first_final_v 1.036, second_final_v 1.036 |  | met |
| ss_res_bcs_hbt_wcs | startup | range 1.0 | settle_us 34.73, settle_us 20.52, idle_na 27.92, first_final_v 2.063, second_final_v 2.063 |  | met |
| ss_res_bcs_hbt_wcs | startup | range 1.0, temp 85 | settle_us 28.5, settle_us 20.82, idle_na 33.26, first_final_v 2.072, second_final_v 2.072 |  | met |
| ss_res_wcs_hbt_bcs | vref | iload 0.0, range 0.0 | error_pct -0.8883 | 1.01490 | met |
| ss_res_wcs_hbt_bcs | tc | range 0.0 | tc_ppm 44.83 | 1.01490 | failed: tc: tc_ppm 44.83 above 40 |
| ss_res_wcs_hbt_bcs | noise | range 0.0 | vn_uv 8.562 | 1.01490 | met |
| ss_res_wcs_hbt_bcs | psrr | range 0.0 | psrr_db 57.62 | 1.01490 | met |
| ss_res_wcs_hbt_bcs | psrr | range 1.0 | psrr_db 51.77 | 2.02980 | met |
| ss_res_wcs_hbt_bcs | bufpm | cload 100p, iload 0.0, range 0.0 | pm_deg 65.86 | 1.01490 | met |
| ss_res_wcs_hbt_bcs | bufz | cload 100p, iload 0.5m, range 0.0 | peaking 0.9953 | 1.01481 | met |
| ss_res_wcs_hbt_bcs | corepm | as the bench sets | pm_deg 69.97, pm_deg 61.92 | 1.01490 | met |
| ss_res_wcs_hbt_bcs | corepm | temp 85 | pm_deg 70.56, pm_deg 64.35 | 1.01014 | met |
| ss_res_wcs_hbt_bcs | margin | as the bench sets | xcurv.xmn_ref: vds 0.261, vdsat 0.152, margin 0.110 V | 1.01490 | met |
| ss_res_wcs_hbt_bcs | startup | range 0.0 | settle_us 36.72, settle_us 18.34, idle_na 22.94, first_final_v 1.015, second_final_v 1.015 |  | met |
| ss_res_wcs_hbt_bcs | startup | range 0.0, temp 85 | settle_us 30.62, settle_us 18.46, idle_na 27.6, first_final_v 1.01, second_final_v 1.01 |  | met |
| ss_res_wcs_hbt_bcs | startup | range 1.0 | settle_us 38.67, settle_us 23.41, idle_na 22.94, first_final_v 2.03, second_final_v 2.03 |  | met |
| ss_res_wcs_hbt_bcs | startup | range 1.0, temp 85 | settle_us 30.17, settle_us 23.82, idle_na 27.6, first_final_v 2.02, second_final_v 2.02 |  | met |
