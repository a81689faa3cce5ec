# Crossings of the specification's ranges

Each bench of the sign-off run, run once at each crossing of process, supply, temperature and the passive and bipolar corners that the specification's ranges allow, on the schematic of the whole circuit. The blocks are covered as the sign-off benches cover them: bgr_core, bgr_loads and bgr_amp by vref, tc and the core loop of corepm, curv_bias by corepm's curvature loop, bgr_start by startup, and ref_buffer by bufpm (100 pF, no load) and psrr. The figures are judged against the locked rows that hold at every corner, and a stretch row is noted but fails nothing.

Every bench that starts from an operating point must reach the state that a start-up reaches. Its VREF is held within 0.1 % of the start-up bench's VREF at 520 us on the same range, and that value must agree within 0.1 % with the start-up's own reading at 249 us. The margin row gives the sg13_hv device closest to triode at the operating point (vds less the model's vdss), and fails below zero. Logic inverters, the RANGE switches and the start-up's run detector are left out of it.

Made by `make crossings` (scripts/crossings.py on scripts/crossings.toml), 72 sign-off calls over 66 minutes, at most three simulations at a time. 40 of 90 rows fail.

| Crossing | Process, supply, temperature and passives | Rows met | Rows failed |
|---|---|---|---|
| ss_2v7_hot | ss, 2.7 V, 85 C, res wcs, hbt wcs | 0 | 10 |
| ff_2v7_hot | ff, 2.7 V, 85 C, res bcs, hbt bcs | 7 | 3 |
| ff_2v7_cold | ff, 2.7 V, -20 C, res typ, hbt typ | 5 | 5 |
| ss_3v6_cold | ss, 3.6 V, -20 C, res wcs, hbt wcs | 0 | 10 |
| ff_3v6_cold | ff, 3.6 V, -20 C, res bcs, hbt bcs | 0 | 10 |
| tt_res_bcs_hbt_wcs | tt, 3.3 V, 27 C, res bcs, hbt wcs | 9 | 1 |
| tt_res_wcs_hbt_bcs | tt, 3.3 V, 27 C, res wcs, hbt bcs | 10 | 0 |
| ss_res_bcs_hbt_wcs | ss, 2.7 V, -20 C, res bcs, hbt wcs | 9 | 1 |
| ss_res_wcs_hbt_bcs | ss, 2.7 V, -20 C, res wcs, hbt bcs | 10 | 0 |

| Crossing | Bench | Conditions | Figures | VREF at the operating point (V) | Status |
|---|---|---|---|---|---|
| ss_2v7_hot | vref | iload 0.0, range 0.0 | error_pct 0.605 | 1.03019 | failed: no settled start-up at this crossing and range, so the operating point is not shown to be the true state |
| ss_2v7_hot | tc | range 0.0 | tc_ppm 34.37 | 1.03019 | failed: no settled start-up at this crossing and range, so the operating point is not shown to be the true state |
| ss_2v7_hot | noise | range 0.0 | vn_uv 11.28 | 1.03019 | failed: no settled start-up at this crossing and range, so the operating point is not shown to be the true state |
| ss_2v7_hot | psrr | range 0.0 | psrr_db 52.15 | 1.03019 | failed: no settled start-up at this crossing and range, so the operating point is not shown to be the true state |
| ss_2v7_hot | psrr | range 1.0 |  |  | failed: no psrr_db printed (The operating point could not be simulated successfully.) |
| ss_2v7_hot | bufpm | cload 100p, iload 0.0, range 0.0 |  |  | failed: no pm_deg printed (The operating point could not be simulated successfully.) |
| ss_2v7_hot | corepm | as the bench sets |  |  | failed: no pm_deg printed (The operating point could not be simulated successfully.) |
| ss_2v7_hot | margin | as the bench sets | xloads.xmp_replica_cas: vds 0.103, vdsat 0.161, margin -0.057 V | 1.03019 | failed: xdut.xloads.xmp_replica_cas in triode, vds 0.103 V against vdsat 0.161 V; no settled start-up at this crossing and range, so the operating point is not shown to be the true state |
| ss_2v7_hot | startup | range 0.0 | idle_na 26.32, first_final_v 0.5688, second_final_v 0.5619 |  | failed: no settle_us printed (first start ended away from the target at 0.568776 V); VREF at 249 us (0.56878 V) and at 520 us (0.56194 V) differ by more than 0.1 %, so the start had not settled |
| ss_2v7_hot | startup | range 1.0 | idle_na 26.29, first_final_v 1.21, second_final_v 1.165 |  | failed: no settle_us printed (first start ended away from the target at 1.21033 V); VREF at 249 us (1.21033 V) and at 520 us (1.16515 V) differ by more than 0.1 %, so the start had not settled |
| ff_2v7_hot | vref | iload 0.0, range 0.0 | error_pct -0.901 | 1.01477 | met |
| ff_2v7_hot | tc | range 0.0 | tc_ppm 21.07 | 1.01477 | met |
| ff_2v7_hot | noise | range 0.0 | vn_uv 10.31 | 1.01477 | met |
| ff_2v7_hot | psrr | range 0.0 | psrr_db 55.75 | 1.01477 | met |
| ff_2v7_hot | psrr | range 1.0 |  |  | failed: no psrr_db printed (The operating point could not be simulated successfully.) |
| ff_2v7_hot | bufpm | cload 100p, iload 0.0, range 0.0 |  |  | failed: no pm_deg printed (The operating point could not be simulated successfully.) |
| ff_2v7_hot | corepm | as the bench sets |  |  | failed: no pm_deg printed (The operating point could not be simulated successfully.) |
| ff_2v7_hot | margin | as the bench sets | xloads.xmp_replica_cas: vds 0.177, vdsat 0.163, margin 0.014 V | 1.01477 | met |
| ff_2v7_hot | startup | range 0.0 | settle_us 65.72, settle_us 15.53, idle_na 34.62, first_final_v 1.015, second_final_v 1.015 |  | met |
| ff_2v7_hot | startup | range 1.0 | settle_us 72.87, settle_us 19.42, idle_na 34.62, first_final_v 2.03, second_final_v 2.03 |  | met |
| ff_2v7_cold | vref | iload 0.0, range 0.0 | error_pct -0.325 | 1.02067 | met |
| ff_2v7_cold | tc | range 0.0 | tc_ppm 0.9505 | 1.02067 | met |
| ff_2v7_cold | noise | range 0.0 | vn_uv 8.16 | 1.02067 | met |
| ff_2v7_cold | psrr | range 0.0 | psrr_db 55.28 | 1.02067 | met |
| ff_2v7_cold | psrr | range 1.0 |  | 0.79089 | failed: no psrr_db printed (operating point away from the target no figure printed); operating point VREF 0.79089 V is not the settled start-up's 2.04133 V |
| ff_2v7_cold | bufpm | cload 100p, iload 0.0, range 0.0 |  | 0.79087 | failed: no pm_deg printed (operating point away from the target no figure printed); operating point VREF 0.79087 V is not the settled start-up's 1.02067 V |
| ff_2v7_cold | corepm | as the bench sets |  | 0.79078 | failed: no pm_deg printed (operating point away from the target no figure printed); operating point VREF 0.79078 V is not the settled start-up's 1.02067 V |
| ff_2v7_cold | margin | as the bench sets | xloads.xmp_mirror_b: vds 0.341, vdsat 0.211, margin 0.130 V | 1.02067 | met |
| ff_2v7_cold | startup | range 0.0 | settle_us 55.34, settle_us 16.97, idle_na 26.09, first_final_v 1.021, second_final_v 1.021 |  | failed: settled VREF 1.02067 V is not the operating point 0.79078 V |
| ff_2v7_cold | startup | range 1.0 | settle_us 63.52, settle_us 21.91, idle_na 26.09, first_final_v 2.041, second_final_v 2.041 |  | failed: settled VREF 2.04133 V is not the operating point 0.79089 V |
| ss_3v6_cold | vref | iload 0.0, range 0.0 | error_pct -7.143 | 0.95085 | failed: vref_corners: error_pct -7.143 below -2; operating point VREF 0.95085 V is not the settled start-up's 1.02650 V |
| ss_3v6_cold | tc | range 0.0 |  | 0.95078 | failed: no tc_ppm printed (operating point away from the target no figure printed); operating point VREF 0.95078 V is not the settled start-up's 1.02650 V |
| ss_3v6_cold | noise | range 0.0 |  | 0.95085 | failed: no vn_uv printed (operating point away from the target no figure printed); operating point VREF 0.95085 V is not the settled start-up's 1.02650 V |
| ss_3v6_cold | psrr | range 0.0 |  | 0.95085 | failed: no psrr_db printed (operating point away from the target no figure printed); operating point VREF 0.95085 V is not the settled start-up's 1.02650 V |
| ss_3v6_cold | psrr | range 1.0 |  | 0.95077 | failed: no psrr_db printed (operating point away from the target no figure printed); operating point VREF 0.95077 V is not the settled start-up's 2.05300 V |
| ss_3v6_cold | bufpm | cload 100p, iload 0.0, range 0.0 |  | 0.95065 | failed: no pm_deg printed (operating point away from the target no figure printed); operating point VREF 0.95065 V is not the settled start-up's 1.02650 V |
| ss_3v6_cold | corepm | as the bench sets |  | 0.95062 | failed: no pm_deg printed (operating point away from the target no figure printed); operating point VREF 0.95062 V is not the settled start-up's 1.02650 V |
| ss_3v6_cold | margin | as the bench sets |  | 0.95085 | failed: no margin_worst_v printed (operating point away from the target no figure printed); operating point VREF 0.95085 V is not the settled start-up's 1.02650 V |
| ss_3v6_cold | startup | range 0.0 | settle_us 43.55, settle_us 17.9, idle_na 35.35, first_final_v 1.027, second_final_v 1.027 |  | failed: settled VREF 1.02650 V is not the operating point 0.95062 V |
| ss_3v6_cold | startup | range 1.0 | settle_us 53.76, settle_us 24.05, idle_na 35.35, first_final_v 2.053, second_final_v 2.053 |  | failed: settled VREF 2.05300 V is not the operating point 0.95077 V |
| ff_3v6_cold | vref | iload 0.0, range 0.0 | error_pct -22 | 0.79877 | failed: vref_corners: error_pct -22 below -2; operating point VREF 0.79877 V is not the settled start-up's 1.01704 V |
| ff_3v6_cold | tc | range 0.0 |  |  | failed: no tc_ppm printed (The operating point could not be simulated successfully.) |
| ff_3v6_cold | noise | range 0.0 |  | 0.79877 | failed: no vn_uv printed (operating point away from the target no figure printed); operating point VREF 0.79877 V is not the settled start-up's 1.01704 V |
| ff_3v6_cold | psrr | range 0.0 |  | 0.79877 | failed: no psrr_db printed (operating point away from the target no figure printed); operating point VREF 0.79877 V is not the settled start-up's 1.01704 V |
| ff_3v6_cold | psrr | range 1.0 |  | 0.79881 | failed: no psrr_db printed (operating point away from the target no figure printed); operating point VREF 0.79881 V is not the settled start-up's 2.03407 V |
| ff_3v6_cold | bufpm | cload 100p, iload 0.0, range 0.0 |  | 0.79873 | failed: no pm_deg printed (operating point away from the target no figure printed); operating point VREF 0.79873 V is not the settled start-up's 1.01704 V |
| ff_3v6_cold | corepm | as the bench sets |  | 0.79880 | failed: no pm_deg printed (operating point away from the target no figure printed); operating point VREF 0.79880 V is not the settled start-up's 1.01704 V |
| ff_3v6_cold | margin | as the bench sets |  | 0.79877 | failed: no margin_worst_v printed (operating point away from the target no figure printed); operating point VREF 0.79877 V is not the settled start-up's 1.01704 V |
| ff_3v6_cold | startup | range 0.0 | settle_us 29.59, settle_us 14.7, idle_na 44.02, first_final_v 1.017, second_final_v 1.017 |  | failed: settled VREF 1.01704 V is not the operating point 0.79873 V |
| ff_3v6_cold | startup | range 1.0 | settle_us 34.42, settle_us 18.42, idle_na 44.02, first_final_v 2.034, second_final_v 2.034 |  | failed: settled VREF 2.03407 V is not the operating point 0.79881 V |
| tt_res_bcs_hbt_wcs | vref | iload 0.0, range 0.0 | error_pct 0.8824 | 1.03304 | met |
| tt_res_bcs_hbt_wcs | tc | range 0.0 | tc_ppm 50.38 | 1.03304 | failed: tc: tc_ppm 50.38 above 40 |
| tt_res_bcs_hbt_wcs | noise | range 0.0 | vn_uv 9.258 | 1.03304 | met |
| tt_res_bcs_hbt_wcs | psrr | range 0.0 | psrr_db 56.31 | 1.03304 | met |
| tt_res_bcs_hbt_wcs | psrr | range 1.0 | psrr_db 50.41 | 2.06606 | met |
| tt_res_bcs_hbt_wcs | bufpm | cload 100p, iload 0.0, range 0.0 | pm_deg 69.04 | 1.03304 | met |
| tt_res_bcs_hbt_wcs | corepm | as the bench sets | pm_deg 71.1, pm_deg 70.07 | 1.03304 | met |
| tt_res_bcs_hbt_wcs | margin | as the bench sets | xamp.xmn_follow_bias: vds 0.374, vdsat 0.290, margin 0.085 V | 1.03304 | met |
| tt_res_bcs_hbt_wcs | startup | range 0.0 | settle_us 42.41, settle_us 15.45, idle_na 41.33, first_final_v 1.033, second_final_v 1.033 |  | met |
| tt_res_bcs_hbt_wcs | startup | range 1.0 | settle_us 49.7, settle_us 20.18, idle_na 41.33, first_final_v 2.066, second_final_v 2.066 |  | met |
| tt_res_wcs_hbt_bcs | vref | iload 0.0, range 0.0 | error_pct -1.243 | 1.01127 | met |
| tt_res_wcs_hbt_bcs | tc | range 0.0 | tc_ppm 37.86 | 1.01127 | met |
| tt_res_wcs_hbt_bcs | noise | range 0.0 | vn_uv 9.595 | 1.01127 | met |
| tt_res_wcs_hbt_bcs | psrr | range 0.0 | psrr_db 55.38 | 1.01127 | met |
| tt_res_wcs_hbt_bcs | psrr | range 1.0 | psrr_db 49.49 | 2.02253 | met |
| tt_res_wcs_hbt_bcs | bufpm | cload 100p, iload 0.0, range 0.0 | pm_deg 69.27 | 1.01127 | met |
| tt_res_wcs_hbt_bcs | corepm | as the bench sets | pm_deg 72.59, pm_deg 67.98 | 1.01127 | met |
| tt_res_wcs_hbt_bcs | margin | as the bench sets | xamp.xmn_follow_bias: vds 0.365, vdsat 0.271, margin 0.094 V | 1.01127 | met |
| tt_res_wcs_hbt_bcs | startup | range 0.0 | settle_us 44.02, settle_us 18.03, idle_na 34.05, first_final_v 1.011, second_final_v 1.011 |  | met |
| tt_res_wcs_hbt_bcs | startup | range 1.0 | settle_us 52.72, settle_us 23.35, idle_na 34.05, first_final_v 2.023, second_final_v 2.023 |  | met |
| ss_res_bcs_hbt_wcs | vref | iload 0.0, range 0.0 | error_pct 0.6377 | 1.03053 | met |
| ss_res_bcs_hbt_wcs | tc | range 0.0 | tc_ppm 50.47 | 1.03053 | failed: tc: tc_ppm 50.47 above 40 |
| ss_res_bcs_hbt_wcs | noise | range 0.0 | vn_uv 8.245 | 1.03053 | met |
| ss_res_bcs_hbt_wcs | psrr | range 0.0 | psrr_db 55.03 | 1.03053 | met |
| ss_res_bcs_hbt_wcs | psrr | range 1.0 | psrr_db 49.1 | 2.06105 | met |
| ss_res_bcs_hbt_wcs | bufpm | cload 100p, iload 0.0, range 0.0 | pm_deg 67.9 | 1.03053 | met |
| ss_res_bcs_hbt_wcs | corepm | as the bench sets | pm_deg 71.56, pm_deg 70.49 | 1.03053 | met |
| ss_res_bcs_hbt_wcs | margin | as the bench sets | xloads.xmp_replica_cas: vds 0.161, vdsat 0.116, margin 0.045 V | 1.03053 | met |
| ss_res_bcs_hbt_wcs | startup | range 0.0 | settle_us 69.48, settle_us 15.63, idle_na 27.92, first_final_v 1.031, second_final_v 1.031 |  | met |
| ss_res_bcs_hbt_wcs | startup | range 1.0 | settle_us 79.57, settle_us 20.62, idle_na 27.92, first_final_v 2.061, second_final_v 2.061 |  | met |
| ss_res_wcs_hbt_bcs | vref | iload 0.0, range 0.0 | error_pct -1.083 | 1.01291 | met |
| ss_res_wcs_hbt_bcs | tc | range 0.0 | tc_ppm 37.8 | 1.01291 | met |
| ss_res_wcs_hbt_bcs | noise | range 0.0 | vn_uv 8.604 | 1.01291 | met |
| ss_res_wcs_hbt_bcs | psrr | range 0.0 | psrr_db 54.08 | 1.01291 | met |
| ss_res_wcs_hbt_bcs | psrr | range 1.0 | psrr_db 48.16 | 2.02582 | met |
| ss_res_wcs_hbt_bcs | bufpm | cload 100p, iload 0.0, range 0.0 | pm_deg 68.11 | 1.01291 | met |
| ss_res_wcs_hbt_bcs | corepm | as the bench sets | pm_deg 73.18, pm_deg 68.33 | 1.01291 | met |
| ss_res_wcs_hbt_bcs | margin | as the bench sets | xamp.xmn_follow_bias: vds 0.314, vdsat 0.231, margin 0.083 V | 1.01291 | met |
| ss_res_wcs_hbt_bcs | startup | range 0.0 | settle_us 73.98, settle_us 18.23, idle_na 22.94, first_final_v 1.013, second_final_v 1.013 |  | met |
| ss_res_wcs_hbt_bcs | startup | range 1.0 | settle_us 85.01, settle_us 23.78, idle_na 22.94, first_final_v 2.026, second_final_v 2.026 |  | met |
