# Sign-off run of caduceusref

From `signoff run signoff/caduceusref.toml` on the circuits of the commit that added this file, 13.7 minutes on 8 cores shared with two design runs: SIGNOFF PASS. Every row is met, the model row included, and both planted circuit faults are caught by the vref_typical row (r2_units_swapped at -4.59 %, feedback_divider_length at -1.24 % on the 2.048 V range). Schematic of all seven leaves, transistors throughout. bgr_core is drawn, but this configuration keeps its schematic while the extracted core cannot run at fast_hot (signoff/pending). The tc row on the extracted core is in runs/signoff_bgr_core.md, and the model row and tc on the extracted core with selft=0 put back are in runs/model_runs.md and runs/extracted_tc.md.

Written by scripts/signoff_record.py from build/signoff/caduceusref/spec/table.md and values.csv.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VREF error, both ranges, no load and 0.5 mA either way, typical | at least -0.5, at most 0.5 | -0.21803 | % | tt iload=0.5m range=0 | -0.21803 | -0.16902 | met on the schematic |
| VREF error, both ranges, no load and 0.5 mA either way | at least -2, at most 2 | -0.91486 | % | fast_hot iload=0.5m range=1 | -0.91486 | 0.47666 | met on the schematic |
| box-method temperature coefficient, -20 to 85 C, extracted core | at most 40 | 29.688 | ppm/C | fast_hot range=0 | 7.4033 | 29.688 | met on the schematic |
| box-method temperature coefficient at typical | at most 15 | 7.4033 | ppm/C | tt range=0 | 7.4033 | 7.4033 | met on the schematic (stretch) |
| standard deviation of VREF at 27 C under mismatch | at most 6 | 4.2849 | mV | tt range=0, sigma of 40 samples | 4.2849 | 4.2849 | met on the schematic |
| output noise, 1 Hz to 1 kHz, from .noise | at most 20 | 10.269 | uVrms | fast_hot range=0 | 8.62 | 10.269 | met on the schematic |
| output noise, 1 Hz to 1 kHz, 2.048 V range | at most 30 | 21.093 | uVrms | fast_hot range=1 | 17.83 | 21.093 | met on the schematic (stretch) |
| supply rejection at 1 kHz, both ranges | at least 45 | 53.499 | dB | slow_cold range=1 | 53.499 | 63.519 | met on the schematic |
| time for VREF to come within 0.1% of final after a 10 us supply ramp, both ranges | at most 200 | 37.608 | us | slow_cold range=1 | 15.058 | 37.608 | met on the schematic |
| start-up circuit current once the reference runs | at most 100 | 51.152 | nA | fast_hot range=0 | 22.944 | 51.152 | met on the schematic |
| buffer phase margin, 10 pF and 100 pF, no load and 0.5 mA either way, both ranges | at least 45 | 67.604 | deg | fast_hot cload=100p iload=0 range=0 | 67.604 | 89.481 | met on the schematic |
| phase margin of every loop in the reference core | at least 45 | 61.663 | deg | slow_cold | 61.663 | 72.371 | met on the schematic |
| supply current, both ranges, no load, typical | at most 130 | 114.25 | uA | tt range=1 | 112.34 | 114.25 | met on the schematic |
| largest npn13G2 collector-emitter voltage at 3.6 V, hot and cold | at most 1.2 | 0.83624 | V | slow_cold temp=-20 vdd=3.6 | 0.67174 | 0.83624 | met on the schematic |
| model VREF against the transistors, -20 to 85 C, extracted core | at most 1 | 0.027855 | mV | fast_hot | 0.020538 | 0.027855 | met on the schematic |
| time for VREF to come within 0.1% of final after a 10 us supply ramp, ss, 2.7 V, 85 C, wcs passives and bipolars, both ranges | at most 200 | 32.127 | us | slow_cold range=1 temp=85 | 19.153 | 32.127 | met on the schematic |
| phase margin of every loop in the reference core, ss, 2.7 V, 85 C, wcs passives and bipolars | at least 45 | 64.002 | deg | slow_cold temp=85 | 64.002 | 73.149 | met on the schematic |

## Every value

| Row | Where | Value | Unit | Netlist |
|---|---|---|---|---|
| vref_typical | tt iload=-0.5m range=0 | -0.169023 | % | schematic |
| vref_typical | tt iload=-0.5m range=1 | -0.169791 | % | schematic |
| vref_typical | tt iload=0 range=0 | -0.206622 | % | schematic |
| vref_typical | tt iload=0 range=1 | -0.207157 | % | schematic |
| vref_typical | tt iload=0.5m range=0 | -0.218032 | % | schematic |
| vref_typical | tt iload=0.5m range=1 | -0.2179 | % | schematic |
| vref_corners | tt iload=-0.5m range=0 | -0.169023 | % | schematic |
| vref_corners | tt iload=-0.5m range=1 | -0.169791 | % | schematic |
| vref_corners | tt iload=0 range=0 | -0.206622 | % | schematic |
| vref_corners | tt iload=0 range=1 | -0.207157 | % | schematic |
| vref_corners | tt iload=0.5m range=0 | -0.218032 | % | schematic |
| vref_corners | tt iload=0.5m range=1 | -0.2179 | % | schematic |
| vref_corners | slow_cold iload=-0.5m range=0 | 0.476656 | % | schematic |
| vref_corners | slow_cold iload=-0.5m range=1 | 0.47605 | % | schematic |
| vref_corners | slow_cold iload=0 range=0 | 0.444332 | % | schematic |
| vref_corners | slow_cold iload=0 range=1 | 0.443873 | % | schematic |
| vref_corners | slow_cold iload=0.5m range=0 | 0.435498 | % | schematic |
| vref_corners | slow_cold iload=0.5m range=1 | 0.435627 | % | schematic |
| vref_corners | fast_hot iload=-0.5m range=0 | -0.852053 | % | schematic |
| vref_corners | fast_hot iload=-0.5m range=1 | -0.853298 | % | schematic |
| vref_corners | fast_hot iload=0 range=0 | -0.897865 | % | schematic |
| vref_corners | fast_hot iload=0 range=1 | -0.898752 | % | schematic |
| vref_corners | fast_hot iload=0.5m range=0 | -0.914764 | % | schematic |
| vref_corners | fast_hot iload=0.5m range=1 | -0.91486 | % | schematic |
| tc | tt range=0 | 7.40328 | ppm/C | schematic |
| tc | slow_cold range=0 | 28.2302 | ppm/C | schematic |
| tc | fast_hot range=0 | 29.6876 | ppm/C | schematic |
| tc_typical | tt range=0 | 7.40328 | ppm/C | schematic |
| vref_sigma | tt range=0, sigma of 40 samples | 4.28493 | mV | schematic |
| noise | tt range=0 | 9.37455 | uVrms | schematic |
| noise | slow_cold range=0 | 8.61996 | uVrms | schematic |
| noise | fast_hot range=0 | 10.2688 | uVrms | schematic |
| noise_2v048 | tt range=1 | 19.3227 | uVrms | schematic |
| noise_2v048 | slow_cold range=1 | 17.8298 | uVrms | schematic |
| noise_2v048 | fast_hot range=1 | 21.0925 | uVrms | schematic |
| psrr | tt range=0 | 62.0746 | dB | schematic |
| psrr | tt range=1 | 56.3399 | dB | schematic |
| psrr | slow_cold range=0 | 59.3091 | dB | schematic |
| psrr | slow_cold range=1 | 53.4986 | dB | schematic |
| psrr | fast_hot range=0 | 63.5187 | dB | schematic |
| psrr | fast_hot range=1 | 57.8284 | dB | schematic |
| startup | tt range=0 | 29.5703 | us | schematic |
| startup | tt range=0 | 16.9592 | us | schematic |
| startup | tt range=1 | 28.7712 | us | schematic |
| startup | tt range=1 | 21.5254 | us | schematic |
| startup | slow_cold range=0 | 36.8418 | us | schematic |
| startup | slow_cold range=0 | 19.106 | us | schematic |
| startup | slow_cold range=1 | 37.6085 | us | schematic |
| startup | slow_cold range=1 | 24.882 | us | schematic |
| startup | fast_hot range=0 | 24.5773 | us | schematic |
| startup | fast_hot range=0 | 15.0583 | us | schematic |
| startup | fast_hot range=1 | 23.1609 | us | schematic |
| startup | fast_hot range=1 | 18.813 | us | schematic |
| startup_idle | tt range=0 | 37.3399 | nA | schematic |
| startup_idle | tt range=1 | 37.3399 | nA | schematic |
| startup_idle | slow_cold range=0 | 22.9444 | nA | schematic |
| startup_idle | slow_cold range=1 | 22.9444 | nA | schematic |
| startup_idle | fast_hot range=0 | 51.1518 | nA | schematic |
| startup_idle | fast_hot range=1 | 51.1518 | nA | schematic |
| buffer_pm | tt cload=10p iload=-0.5m range=0 | 77.7314 | deg | schematic |
| buffer_pm | tt cload=10p iload=-0.5m range=1 | 87.3334 | deg | schematic |
| buffer_pm | tt cload=10p iload=0 range=0 | 75.9675 | deg | schematic |
| buffer_pm | tt cload=10p iload=0 range=1 | 86.5626 | deg | schematic |
| buffer_pm | tt cload=10p iload=0.5m range=0 | 78.3422 | deg | schematic |
| buffer_pm | tt cload=10p iload=0.5m range=1 | 87.7118 | deg | schematic |
| buffer_pm | tt cload=100p iload=-0.5m range=0 | 75.2031 | deg | schematic |
| buffer_pm | tt cload=100p iload=-0.5m range=1 | 85.9391 | deg | schematic |
| buffer_pm | tt cload=100p iload=0 range=0 | 69.1366 | deg | schematic |
| buffer_pm | tt cload=100p iload=0 range=1 | 83.0278 | deg | schematic |
| buffer_pm | tt cload=100p iload=0.5m range=0 | 78.2529 | deg | schematic |
| buffer_pm | tt cload=100p iload=0.5m range=1 | 87.669 | deg | schematic |
| buffer_pm | slow_cold cload=10p iload=-0.5m range=0 | 78.9137 | deg | schematic |
| buffer_pm | slow_cold cload=10p iload=-0.5m range=1 | 89.1758 | deg | schematic |
| buffer_pm | slow_cold cload=10p iload=0 range=0 | 76.8124 | deg | schematic |
| buffer_pm | slow_cold cload=10p iload=0 range=1 | 88.236 | deg | schematic |
| buffer_pm | slow_cold cload=10p iload=0.5m range=0 | 79.4203 | deg | schematic |
| buffer_pm | slow_cold cload=10p iload=0.5m range=1 | 89.4814 | deg | schematic |
| buffer_pm | slow_cold cload=100p iload=-0.5m range=0 | 76.9067 | deg | schematic |
| buffer_pm | slow_cold cload=100p iload=-0.5m range=1 | 88.062 | deg | schematic |
| buffer_pm | slow_cold cload=100p iload=0 range=0 | 69.8072 | deg | schematic |
| buffer_pm | slow_cold cload=100p iload=0 range=1 | 84.6193 | deg | schematic |
| buffer_pm | slow_cold cload=100p iload=0.5m range=0 | 79.3481 | deg | schematic |
| buffer_pm | slow_cold cload=100p iload=0.5m range=1 | 89.4448 | deg | schematic |
| buffer_pm | fast_hot cload=10p iload=-0.5m range=0 | 76.1315 | deg | schematic |
| buffer_pm | fast_hot cload=10p iload=-0.5m range=1 | 85.0484 | deg | schematic |
| buffer_pm | fast_hot cload=10p iload=0 range=0 | 74.6046 | deg | schematic |
| buffer_pm | fast_hot cload=10p iload=0 range=1 | 84.4059 | deg | schematic |
| buffer_pm | fast_hot cload=10p iload=0.5m range=0 | 76.8692 | deg | schematic |
| buffer_pm | fast_hot cload=10p iload=0.5m range=1 | 85.4972 | deg | schematic |
| buffer_pm | fast_hot cload=100p iload=-0.5m range=0 | 72.8712 | deg | schematic |
| buffer_pm | fast_hot cload=100p iload=-0.5m range=1 | 83.2652 | deg | schematic |
| buffer_pm | fast_hot cload=100p iload=0 range=0 | 67.6041 | deg | schematic |
| buffer_pm | fast_hot cload=100p iload=0 range=1 | 80.7791 | deg | schematic |
| buffer_pm | fast_hot cload=100p iload=0.5m range=0 | 76.7425 | deg | schematic |
| buffer_pm | fast_hot cload=100p iload=0.5m range=1 | 85.4382 | deg | schematic |
| core_pm | tt | 67.9548 | deg | schematic |
| core_pm | tt | 63.6436 | deg | schematic |
| core_pm | slow_cold | 72.3709 | deg | schematic |
| core_pm | slow_cold | 61.6633 | deg | schematic |
| core_pm | fast_hot | 63.9249 | deg | schematic |
| core_pm | fast_hot | 66.5203 | deg | schematic |
| supply_current | tt range=0 | 112.338 | uA | schematic |
| supply_current | tt range=1 | 114.255 | uA | schematic |
| vce | tt temp=-20 vdd=3.6 | 0.829924 | V | schematic |
| vce | tt temp=85 vdd=3.6 | 0.678088 | V | schematic |
| vce | slow_cold temp=-20 vdd=3.6 | 0.836238 | V | schematic |
| vce | slow_cold temp=85 vdd=3.6 | 0.68865 | V | schematic |
| vce | fast_hot temp=-20 vdd=3.6 | 0.826091 | V | schematic |
| vce | fast_hot temp=85 vdd=3.6 | 0.671742 | V | schematic |
| model | tt | 0.0260471 | mV | schematic |
| model | slow_cold | 0.0205379 | mV | schematic |
| model | fast_hot | 0.0278545 | mV | schematic |
| startup_ss_85c_2v7 | slow_cold range=0 temp=85 | 30.647 | us | schematic |
| startup_ss_85c_2v7 | slow_cold range=0 temp=85 | 19.1534 | us | schematic |
| startup_ss_85c_2v7 | slow_cold range=1 temp=85 | 32.1273 | us | schematic |
| startup_ss_85c_2v7 | slow_cold range=1 temp=85 | 25.2318 | us | schematic |
| core_pm_ss_85c_2v7 | slow_cold temp=85 | 73.1493 | deg | schematic |
| core_pm_ss_85c_2v7 | slow_cold temp=85 | 64.0021 | deg | schematic |
