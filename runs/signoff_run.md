# Sign-off run of caduceusref

From `signoff run signoff/caduceusref.toml -j 2` on the circuits of the commit that added this file, 37 minutes on two cores while the crossings and the start-up mismatch runs took six more: SIGNOFF PASS. Every row is met, the model row and the buffer's output impedance row included, and both planted circuit faults are caught by the vref_typical row (report.json of the run: r2_units_swapped at -4.59 %, feedback_divider_length at -1.24 % on the 2.048 V range). Schematic of all seven leaves, transistors throughout. bgr_core is drawn, but this configuration keeps its schematic while the extracted core cannot run at fast_hot (signoff/pending). The tc row on the extracted core is in runs/signoff_bgr_core.md, and the model row and tc on the extracted core with selft=0 put back are in runs/model_runs.md and runs/extracted_tc.md.

Written by scripts/signoff_record.py from build/signoff/caduceusref/spec/table.md and values.csv.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VREF error, both ranges, no load and 0.5 mA either way, typical | at least -0.5, at most 0.5 | -0.21803 | % | tt iload=0.5m range=0 | -0.21803 | -0.16902 | met on the schematic |
| VREF error, both ranges, no load and 0.5 mA either way | at least -2, at most 2 | -0.91486 | % | fast_hot iload=0.5m range=1 | -0.91486 | 0.47666 | met on the schematic |
| box-method temperature coefficient, -20 to 85 C, extracted core | at most 40 | 29.688 | ppm/C | fast_hot range=0 | 7.4033 | 29.688 | met on the schematic |
| box-method temperature coefficient at typical | at most 15 | 7.4033 | ppm/C | tt range=0 | 7.4033 | 7.4033 | met on the schematic (stretch) |
| standard deviation of VREF at 27 C under mismatch | at most 6 | 4.2849 | mV | tt range=0, sigma of 40 samples | 4.2849 | 4.2849 | met on the schematic |
| output noise, 1 Hz to 1 kHz, from .noise | at most 20 | 10.269 | uVrms | fast_hot range=0 | 8.6199 | 10.269 | met on the schematic |
| output noise, 1 Hz to 1 kHz, 2.048 V range | at most 30 | 21.092 | uVrms | fast_hot range=1 | 17.83 | 21.092 | met on the schematic (stretch) |
| supply rejection at 1 kHz, both ranges | at least 45 | 50.869 | dB | slow_cold range=1 | 50.869 | 60.633 | met on the schematic |
| time for VREF to come within 0.1% of final after a 10 us supply ramp, both ranges | at most 200 | 39.333 | us | slow_cold range=1 | 15.143 | 39.333 | met on the schematic |
| start-up circuit current once the reference runs | at most 100 | 51.152 | nA | fast_hot range=0 | 22.944 | 51.152 | met on the schematic |
| buffer phase margin, 10 pF and 100 pF, no load and 0.5 mA either way, both ranges | at least 45 | 65.446 | deg | fast_hot cload=100p iload=0 range=0 | 65.446 | 89.319 | met on the schematic |
| phase margin of every loop in the reference core | at least 45 | 61.659 | deg | slow_cold | 61.659 | 72.305 | met on the schematic |
| supply current, both ranges, no load, typical | at most 130 | 114.25 | uA | tt range=1 | 112.34 | 114.25 | met on the schematic |
| largest npn13G2 collector-emitter voltage at 3.6 V, hot and cold | at most 1.2 | 0.83624 | V | slow_cold temp=-20 vdd=3.6 | 0.67174 | 0.83624 | met on the schematic |
| model VREF against the transistors, -20 to 85 C, extracted core | at most 1 | 0.027854 | mV | fast_hot | 0.020538 | 0.027854 | met on the schematic |
| time for VREF to come within 0.1% of final after a 10 us supply ramp, ss, 2.7 V, 85 C, wcs passives and bipolars, both ranges | at most 200 | 30.779 | us | slow_cold range=0 temp=85 | 19.174 | 30.779 | met on the schematic |
| phase margin of every loop in the reference core, ss, 2.7 V, 85 C, wcs passives and bipolars | at least 45 | 63.999 | deg | slow_cold temp=85 | 63.999 | 73.073 | met on the schematic |
| largest ratio of the output impedance to the load capacitor's, 10 pF and 100 pF, no load and 0.5 mA either way, both ranges | at most 1.5 | 1.0391 |  | fast_hot cload=100p iload=0.5m range=0 | 0.82188 | 1.0391 | met on the schematic |

## Every value

| Row | Where | Value | Unit | Netlist |
|---|---|---|---|---|
| vref_typical | tt iload=-0.5m range=0 | -0.169023 | % | schematic |
| vref_typical | tt iload=-0.5m range=1 | -0.169791 | % | schematic |
| vref_typical | tt iload=0 range=0 | -0.206622 | % | schematic |
| vref_typical | tt iload=0 range=1 | -0.207157 | % | schematic |
| vref_typical | tt iload=0.5m range=0 | -0.218033 | % | schematic |
| vref_typical | tt iload=0.5m range=1 | -0.2179 | % | schematic |
| vref_corners | tt iload=-0.5m range=0 | -0.169023 | % | schematic |
| vref_corners | tt iload=-0.5m range=1 | -0.169791 | % | schematic |
| vref_corners | tt iload=0 range=0 | -0.206622 | % | schematic |
| vref_corners | tt iload=0 range=1 | -0.207157 | % | schematic |
| vref_corners | tt iload=0.5m range=0 | -0.218033 | % | schematic |
| vref_corners | tt iload=0.5m range=1 | -0.2179 | % | schematic |
| vref_corners | slow_cold iload=-0.5m range=0 | 0.476656 | % | schematic |
| vref_corners | slow_cold iload=-0.5m range=1 | 0.47605 | % | schematic |
| vref_corners | slow_cold iload=0 range=0 | 0.444332 | % | schematic |
| vref_corners | slow_cold iload=0 range=1 | 0.443873 | % | schematic |
| vref_corners | slow_cold iload=0.5m range=0 | 0.435498 | % | schematic |
| vref_corners | slow_cold iload=0.5m range=1 | 0.435627 | % | schematic |
| vref_corners | fast_hot iload=-0.5m range=0 | -0.852053 | % | schematic |
| vref_corners | fast_hot iload=-0.5m range=1 | -0.853298 | % | schematic |
| vref_corners | fast_hot iload=0 range=0 | -0.897866 | % | schematic |
| vref_corners | fast_hot iload=0 range=1 | -0.898752 | % | schematic |
| vref_corners | fast_hot iload=0.5m range=0 | -0.914764 | % | schematic |
| vref_corners | fast_hot iload=0.5m range=1 | -0.91486 | % | schematic |
| tc | tt range=0 | 7.40328 | ppm/C | schematic |
| tc | slow_cold range=0 | 28.2302 | ppm/C | schematic |
| tc | fast_hot range=0 | 29.6876 | ppm/C | schematic |
| tc_typical | tt range=0 | 7.40328 | ppm/C | schematic |
| vref_sigma | tt range=0, sigma of 40 samples | 4.28493 | mV | schematic |
| noise | tt range=0 | 9.37453 | uVrms | schematic |
| noise | slow_cold range=0 | 8.61994 | uVrms | schematic |
| noise | fast_hot range=0 | 10.2688 | uVrms | schematic |
| noise_2v048 | tt range=1 | 19.3227 | uVrms | schematic |
| noise_2v048 | slow_cold range=1 | 17.8298 | uVrms | schematic |
| noise_2v048 | fast_hot range=1 | 21.0925 | uVrms | schematic |
| psrr | tt range=0 | 59.1452 | dB | schematic |
| psrr | tt range=1 | 53.328 | dB | schematic |
| psrr | slow_cold range=0 | 56.7341 | dB | schematic |
| psrr | slow_cold range=1 | 50.8692 | dB | schematic |
| psrr | fast_hot range=0 | 60.6332 | dB | schematic |
| psrr | fast_hot range=1 | 54.8503 | dB | schematic |
| startup | tt range=0 | 29.5945 | us | schematic |
| startup | tt range=0 | 16.9833 | us | schematic |
| startup | tt range=1 | 30.5394 | us | schematic |
| startup | tt range=1 | 21.658 | us | schematic |
| startup | slow_cold range=0 | 36.8762 | us | schematic |
| startup | slow_cold range=0 | 19.1453 | us | schematic |
| startup | slow_cold range=1 | 39.3326 | us | schematic |
| startup | slow_cold range=1 | 25.0568 | us | schematic |
| startup | fast_hot range=0 | 24.6354 | us | schematic |
| startup | fast_hot range=0 | 15.143 | us | schematic |
| startup | fast_hot range=1 | 24.1431 | us | schematic |
| startup | fast_hot range=1 | 18.9025 | us | schematic |
| startup_idle | tt range=0 | 37.3399 | nA | schematic |
| startup_idle | tt range=1 | 37.3398 | nA | schematic |
| startup_idle | slow_cold range=0 | 22.9444 | nA | schematic |
| startup_idle | slow_cold range=1 | 22.9444 | nA | schematic |
| startup_idle | fast_hot range=0 | 51.1518 | nA | schematic |
| startup_idle | fast_hot range=1 | 51.1518 | nA | schematic |
| buffer_pm | tt cload=10p iload=-0.5m range=0 | 78.0077 | deg | schematic |
| buffer_pm | tt cload=10p iload=-0.5m range=1 | 87.4915 | deg | schematic |
| buffer_pm | tt cload=10p iload=0 range=0 | 73.3192 | deg | schematic |
| buffer_pm | tt cload=10p iload=0 range=1 | 85.0696 | deg | schematic |
| buffer_pm | tt cload=10p iload=0.5m range=0 | 74.1945 | deg | schematic |
| buffer_pm | tt cload=10p iload=0.5m range=1 | 85.4441 | deg | schematic |
| buffer_pm | tt cload=100p iload=-0.5m range=0 | 75.7204 | deg | schematic |
| buffer_pm | tt cload=100p iload=-0.5m range=1 | 86.2362 | deg | schematic |
| buffer_pm | tt cload=100p iload=0 range=0 | 66.8763 | deg | schematic |
| buffer_pm | tt cload=100p iload=0 range=1 | 81.7175 | deg | schematic |
| buffer_pm | tt cload=100p iload=0.5m range=0 | 73.8685 | deg | schematic |
| buffer_pm | tt cload=100p iload=0.5m range=1 | 85.3072 | deg | schematic |
| buffer_pm | slow_cold cload=10p iload=-0.5m range=0 | 79.2327 | deg | schematic |
| buffer_pm | slow_cold cload=10p iload=-0.5m range=1 | 89.3185 | deg | schematic |
| buffer_pm | slow_cold cload=10p iload=0 range=0 | 74.0297 | deg | schematic |
| buffer_pm | slow_cold cload=10p iload=0 range=1 | 86.6166 | deg | schematic |
| buffer_pm | slow_cold cload=10p iload=0.5m range=0 | 75.1653 | deg | schematic |
| buffer_pm | slow_cold cload=10p iload=0.5m range=1 | 87.0765 | deg | schematic |
| buffer_pm | slow_cold cload=100p iload=-0.5m range=0 | 77.4171 | deg | schematic |
| buffer_pm | slow_cold cload=100p iload=-0.5m range=1 | 88.3169 | deg | schematic |
| buffer_pm | slow_cold cload=100p iload=0 range=0 | 67.4807 | deg | schematic |
| buffer_pm | slow_cold cload=100p iload=0 range=1 | 83.2091 | deg | schematic |
| buffer_pm | slow_cold cload=100p iload=0.5m range=0 | 74.9058 | deg | schematic |
| buffer_pm | slow_cold cload=100p iload=0.5m range=1 | 86.9634 | deg | schematic |
| buffer_pm | fast_hot cload=10p iload=-0.5m range=0 | 76.3757 | deg | schematic |
| buffer_pm | fast_hot cload=10p iload=-0.5m range=1 | 85.224 | deg | schematic |
| buffer_pm | fast_hot cload=10p iload=0 range=0 | 72.0861 | deg | schematic |
| buffer_pm | fast_hot cload=10p iload=0 range=1 | 83.035 | deg | schematic |
| buffer_pm | fast_hot cload=10p iload=0.5m range=0 | 72.8126 | deg | schematic |
| buffer_pm | fast_hot cload=10p iload=0.5m range=1 | 83.339 | deg | schematic |
| buffer_pm | fast_hot cload=100p iload=-0.5m range=0 | 73.428 | deg | schematic |
| buffer_pm | fast_hot cload=100p iload=-0.5m range=1 | 83.6163 | deg | schematic |
| buffer_pm | fast_hot cload=100p iload=0 range=0 | 65.4464 | deg | schematic |
| buffer_pm | fast_hot cload=100p iload=0 range=1 | 79.5793 | deg | schematic |
| buffer_pm | fast_hot cload=100p iload=0.5m range=0 | 72.3787 | deg | schematic |
| buffer_pm | fast_hot cload=100p iload=0.5m range=1 | 83.1602 | deg | schematic |
| core_pm | tt | 67.8954 | deg | schematic |
| core_pm | tt | 63.6406 | deg | schematic |
| core_pm | slow_cold | 72.3047 | deg | schematic |
| core_pm | slow_cold | 61.6587 | deg | schematic |
| core_pm | fast_hot | 63.8618 | deg | schematic |
| core_pm | fast_hot | 66.5191 | deg | schematic |
| supply_current | tt range=0 | 112.338 | uA | schematic |
| supply_current | tt range=1 | 114.255 | uA | schematic |
| vce | tt temp=-20 vdd=3.6 | 0.829924 | V | schematic |
| vce | tt temp=85 vdd=3.6 | 0.678088 | V | schematic |
| vce | slow_cold temp=-20 vdd=3.6 | 0.836238 | V | schematic |
| vce | slow_cold temp=85 vdd=3.6 | 0.68865 | V | schematic |
| vce | fast_hot temp=-20 vdd=3.6 | 0.826091 | V | schematic |
| vce | fast_hot temp=85 vdd=3.6 | 0.671742 | V | schematic |
| model | tt | 0.0260478 | mV | schematic |
| model | slow_cold | 0.0205376 | mV | schematic |
| model | fast_hot | 0.0278539 | mV | schematic |
| startup_ss_85c_2v7 | slow_cold range=0 temp=85 | 30.7793 | us | schematic |
| startup_ss_85c_2v7 | slow_cold range=0 temp=85 | 19.1742 | us | schematic |
| startup_ss_85c_2v7 | slow_cold range=1 temp=85 | 30.1324 | us | schematic |
| startup_ss_85c_2v7 | slow_cold range=1 temp=85 | 25.4055 | us | schematic |
| core_pm_ss_85c_2v7 | slow_cold temp=85 | 73.0729 | deg | schematic |
| core_pm_ss_85c_2v7 | slow_cold temp=85 | 63.9987 | deg | schematic |
| buffer_z_peaking | tt cload=10p iload=-0.5m range=0 | 0.82188 |  | schematic |
| buffer_z_peaking | tt cload=10p iload=-0.5m range=1 | 0.845464 |  | schematic |
| buffer_z_peaking | tt cload=10p iload=0 range=0 | 0.865404 |  | schematic |
| buffer_z_peaking | tt cload=10p iload=0 range=1 | 0.886894 |  | schematic |
| buffer_z_peaking | tt cload=10p iload=0.5m range=0 | 0.848594 |  | schematic |
| buffer_z_peaking | tt cload=10p iload=0.5m range=1 | 0.871109 |  | schematic |
| buffer_z_peaking | tt cload=100p iload=-0.5m range=0 | 0.985081 |  | schematic |
| buffer_z_peaking | tt cload=100p iload=-0.5m range=1 | 0.987568 |  | schematic |
| buffer_z_peaking | tt cload=100p iload=0 range=0 | 0.985839 |  | schematic |
| buffer_z_peaking | tt cload=100p iload=0 range=1 | 0.988218 |  | schematic |
| buffer_z_peaking | tt cload=100p iload=0.5m range=0 | 1.00391 |  | schematic |
| buffer_z_peaking | tt cload=100p iload=0.5m range=1 | 1.00461 |  | schematic |
| buffer_z_peaking | slow_cold cload=10p iload=-0.5m range=0 | 0.830858 |  | schematic |
| buffer_z_peaking | slow_cold cload=10p iload=-0.5m range=1 | 0.844799 |  | schematic |
| buffer_z_peaking | slow_cold cload=10p iload=0 range=0 | 0.884669 |  | schematic |
| buffer_z_peaking | slow_cold cload=10p iload=0 range=1 | 0.895156 |  | schematic |
| buffer_z_peaking | slow_cold cload=10p iload=0.5m range=0 | 0.862845 |  | schematic |
| buffer_z_peaking | slow_cold cload=10p iload=0.5m range=1 | 0.874889 |  | schematic |
| buffer_z_peaking | slow_cold cload=100p iload=-0.5m range=0 | 0.987297 |  | schematic |
| buffer_z_peaking | slow_cold cload=100p iload=-0.5m range=1 | 0.988403 |  | schematic |
| buffer_z_peaking | slow_cold cload=100p iload=0 range=0 | 0.988186 |  | schematic |
| buffer_z_peaking | slow_cold cload=100p iload=0 range=1 | 0.989183 |  | schematic |
| buffer_z_peaking | slow_cold cload=100p iload=0.5m range=0 | 0.988038 |  | schematic |
| buffer_z_peaking | slow_cold cload=100p iload=0.5m range=1 | 0.989053 |  | schematic |
| buffer_z_peaking | fast_hot cload=10p iload=-0.5m range=0 | 0.827629 |  | schematic |
| buffer_z_peaking | fast_hot cload=10p iload=-0.5m range=1 | 0.853291 |  | schematic |
| buffer_z_peaking | fast_hot cload=10p iload=0 range=0 | 0.863549 |  | schematic |
| buffer_z_peaking | fast_hot cload=10p iload=0 range=1 | 0.887303 |  | schematic |
| buffer_z_peaking | fast_hot cload=10p iload=0.5m range=0 | 0.850561 |  | schematic |
| buffer_z_peaking | fast_hot cload=10p iload=0.5m range=1 | 0.875225 |  | schematic |
| buffer_z_peaking | fast_hot cload=100p iload=-0.5m range=0 | 0.985123 |  | schematic |
| buffer_z_peaking | fast_hot cload=100p iload=-0.5m range=1 | 0.987838 |  | schematic |
| buffer_z_peaking | fast_hot cload=100p iload=0 range=0 | 0.985761 |  | schematic |
| buffer_z_peaking | fast_hot cload=100p iload=0 range=1 | 0.988374 |  | schematic |
| buffer_z_peaking | fast_hot cload=100p iload=0.5m range=0 | 1.03907 |  | schematic |
| buffer_z_peaking | fast_hot cload=100p iload=0.5m range=1 | 1.03796 |  | schematic |
