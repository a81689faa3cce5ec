# Sign-off run of caduceusref

From `signoff run signoff/caduceusref.toml -j 4` on the circuits and layout of the commit that added this file, 38 minutes while the crossings and the datasheet runs shared the machine: SIGNOFF OPEN, open only on the five rows of the trim register's logic, which is not built yet (signoff/pending). Every other row is met. bgr_core is the drawn core extracted with capacitance only, with selft=0 put back on its npn13G2 lines (`make extracted`), and the other six leaves are their transistor schematics; signoff labels the rows 'on the schematic' and the netlist column 'schematic' because those six are not drawn. Both planted circuit faults are caught by the vref_typical row (report.json of the run): tests/faults/r2_half_miscounted.patch at -4.07 % and tests/faults/feedback_divider_length.patch at -1.22 % on the 2.048 V range. tc with the core's wiring resistance is in runs/signoff_bgr_core.md.

Written by scripts/signoff_record.py from build/signoff/caduceusref/spec/table.md and values.csv.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VREF error, both ranges, no load and 0.5 mA either way, typical | at least -0.5, at most 0.5 | -0.2008 | % | tt iload=0.5m range=0 | -0.2008 | -0.15179 | met on the schematic |
| VREF error, both ranges, no load and 0.5 mA either way | at least -2, at most 2 | -0.82554 | % | fast_hot iload=0.5m range=1 | -0.82554 | 0.43631 | met on the schematic |
| box-method temperature coefficient, -20 to 85 C, extracted core | at most 40 | 32.541 | ppm/C | slow_cold range=0 | 2.2391 | 32.541 | met on the schematic |
| box-method temperature coefficient at typical | at most 15 | 2.2391 | ppm/C | tt range=0 | 2.2391 | 2.2391 | met on the schematic (stretch) |
| standard deviation of VREF at 27 C under mismatch | at most 6 | 4.1463 | mV | tt range=0, sigma of 40 samples | 4.1463 | 4.1463 | met on the schematic |
| output noise, 1 Hz to 1 kHz, from .noise | at most 20 | 10.319 | uVrms | fast_hot range=0 | 8.6713 | 10.319 | met on the schematic |
| output noise, 1 Hz to 1 kHz, 2.048 V range | at most 30 | 21.19 | uVrms | fast_hot range=1 | 17.929 | 21.19 | met on the schematic (stretch) |
| supply rejection at 1 kHz, both ranges | at least 45 | 50.84 | dB | slow_cold range=1 | 50.84 | 60.645 | met on the schematic |
| time for VREF to come within 0.1% of final after a 10 us supply ramp, both ranges | at most 200 | 39.855 | us | slow_cold range=1 | 15.234 | 39.855 | met on the schematic |
| start-up circuit current once the reference runs | at most 100 | 51.152 | nA | fast_hot range=0 | 22.944 | 51.152 | met on the schematic |
| buffer phase margin, 10 pF and 100 pF, no load and 0.5 mA either way, both ranges | at least 45 | 65.429 | deg | fast_hot cload=100p iload=0 range=0 | 65.429 | 89.318 | met on the schematic |
| phase margin of every loop in the reference core | at least 45 | 61.646 | deg | slow_cold | 61.646 | 70.787 | met on the schematic |
| supply current, both ranges, no load, typical | at most 130 | 114.41 | uA | tt range=1 | 112.49 | 114.41 | met on the schematic |
| largest npn13G2 collector-emitter voltage at 3.6 V, hot and cold | at most 1.2 | 0.83621 | V | slow_cold temp=-20 vdd=3.6 | 0.67202 | 0.83621 | met on the schematic |
| model VREF against the transistors, -20 to 85 C, extracted core | at most 1 | 0.027868 | mV | fast_hot | 0.020313 | 0.027868 | met on the schematic |
| failures of the trim register's self-checking bench against its model, on the RTL and on the synthesised netlist | at most 0 |  |  |  |  |  | not measured |
| outputs of the trim register that are unknown after reset, in Icarus | at most 0 |  |  |  |  |  | not measured |
| routing and design-rule violations of the trim register through the kit's stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| worst setup and hold slack of the routed trim register at the slow corner with a 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| worst setup and hold slack of the routed trim register at the fast corner with a 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| time for VREF to come within 0.1% of final after a 10 us supply ramp, ss, 2.7 V, 85 C, wcs passives and bipolars, both ranges | at most 200 | 31.158 | us | slow_cold range=0 temp=85 | 19.349 | 31.158 | met on the schematic |
| phase margin of every loop in the reference core, ss, 2.7 V, 85 C, wcs passives and bipolars | at least 45 | 64.076 | deg | slow_cold temp=85 | 64.076 | 71.359 | met on the schematic |
| largest ratio of the output impedance to the load capacitor's, 10 pF and 100 pF, no load and 0.5 mA either way, both ranges | at most 1.5 | 1.0395 |  | fast_hot cload=100p iload=0.5m range=0 | 0.82169 | 1.0395 | met on the schematic |
| supply current with RANGE held at half the supply through 1 kohm, no load, typical | at most 130 | 114.78 | uA | tt | 114.78 | 114.78 | met on the schematic |
| VREF error from the nearer of 1.024 V and 2.048 V with RANGE held at half the supply, no load, typical | at least -0.5, at most 0.5 | -0.18989 | % | tt | -0.18989 | -0.18989 | met on the schematic |
| VREF error from the nearer of 1.024 V and 2.048 V with RANGE held at half the supply, no load | at least -2, at most 2 | -0.80942 | % | fast_hot | -0.80942 | 0.40352 | met on the schematic |

## Every value

| Row | Where | Value | Unit | Netlist |
|---|---|---|---|---|
| vref_typical | tt iload=-0.5m range=0 | -0.151787 | % | schematic |
| vref_typical | tt iload=-0.5m range=1 | -0.152555 | % | schematic |
| vref_typical | tt iload=0 range=0 | -0.189382 | % | schematic |
| vref_typical | tt iload=0 range=1 | -0.189916 | % | schematic |
| vref_typical | tt iload=0.5m range=0 | -0.200802 | % | schematic |
| vref_typical | tt iload=0.5m range=1 | -0.200669 | % | schematic |
| vref_corners | tt iload=-0.5m range=0 | -0.151787 | % | schematic |
| vref_corners | tt iload=-0.5m range=1 | -0.152555 | % | schematic |
| vref_corners | tt iload=0 range=0 | -0.189382 | % | schematic |
| vref_corners | tt iload=0 range=1 | -0.189916 | % | schematic |
| vref_corners | tt iload=0.5m range=0 | -0.200802 | % | schematic |
| vref_corners | tt iload=0.5m range=1 | -0.200669 | % | schematic |
| vref_corners | slow_cold iload=-0.5m range=0 | 0.436311 | % | schematic |
| vref_corners | slow_cold iload=-0.5m range=1 | 0.435705 | % | schematic |
| vref_corners | slow_cold iload=0 range=0 | 0.403983 | % | schematic |
| vref_corners | slow_cold iload=0 range=1 | 0.403524 | % | schematic |
| vref_corners | slow_cold iload=0.5m range=0 | 0.395149 | % | schematic |
| vref_corners | slow_cold iload=0.5m range=1 | 0.395278 | % | schematic |
| vref_corners | fast_hot iload=-0.5m range=0 | -0.762722 | % | schematic |
| vref_corners | fast_hot iload=-0.5m range=1 | -0.763967 | % | schematic |
| vref_corners | fast_hot iload=0 range=0 | -0.808517 | % | schematic |
| vref_corners | fast_hot iload=0 range=1 | -0.809403 | % | schematic |
| vref_corners | fast_hot iload=0.5m range=0 | -0.825441 | % | schematic |
| vref_corners | fast_hot iload=0.5m range=1 | -0.825537 | % | schematic |
| tc | tt range=0 | 2.23914 | ppm/C | schematic |
| tc | slow_cold range=0 | 32.5412 | ppm/C | schematic |
| tc | fast_hot range=0 | 23.6974 | ppm/C | schematic |
| tc_typical | tt range=0 | 2.23914 | ppm/C | schematic |
| vref_sigma | tt range=0, sigma of 40 samples | 4.14634 | mV | schematic |
| noise | tt range=0 | 9.42433 | uVrms | schematic |
| noise | slow_cold range=0 | 8.67134 | uVrms | schematic |
| noise | fast_hot range=0 | 10.3188 | uVrms | schematic |
| noise_2v048 | tt range=1 | 19.4194 | uVrms | schematic |
| noise_2v048 | slow_cold range=1 | 17.9291 | uVrms | schematic |
| noise_2v048 | fast_hot range=1 | 21.1902 | uVrms | schematic |
| psrr | tt range=0 | 59.1419 | dB | schematic |
| psrr | tt range=1 | 53.3246 | dB | schematic |
| psrr | slow_cold range=0 | 56.7054 | dB | schematic |
| psrr | slow_cold range=1 | 50.84 | dB | schematic |
| psrr | fast_hot range=0 | 60.6452 | dB | schematic |
| psrr | fast_hot range=1 | 54.8625 | dB | schematic |
| startup | tt range=0 | 29.7609 | us | schematic |
| startup | tt range=0 | 17.0837 | us | schematic |
| startup | tt range=1 | 30.98 | us | schematic |
| startup | tt range=1 | 21.7704 | us | schematic |
| startup | slow_cold range=0 | 37.1093 | us | schematic |
| startup | slow_cold range=0 | 19.3108 | us | schematic |
| startup | slow_cold range=1 | 39.8546 | us | schematic |
| startup | slow_cold range=1 | 25.2488 | us | schematic |
| startup | fast_hot range=0 | 24.776 | us | schematic |
| startup | fast_hot range=0 | 15.2341 | us | schematic |
| startup | fast_hot range=1 | 24.2919 | us | schematic |
| startup | fast_hot range=1 | 18.9915 | us | schematic |
| startup_idle | tt range=0 | 37.3399 | nA | schematic |
| startup_idle | tt range=1 | 37.3399 | nA | schematic |
| startup_idle | slow_cold range=0 | 22.9444 | nA | schematic |
| startup_idle | slow_cold range=1 | 22.9444 | nA | schematic |
| startup_idle | fast_hot range=0 | 51.1519 | nA | schematic |
| startup_idle | fast_hot range=1 | 51.1519 | nA | schematic |
| buffer_pm | tt cload=10p iload=-0.5m range=0 | 77.9944 | deg | schematic |
| buffer_pm | tt cload=10p iload=-0.5m range=1 | 87.4841 | deg | schematic |
| buffer_pm | tt cload=10p iload=0 range=0 | 73.3075 | deg | schematic |
| buffer_pm | tt cload=10p iload=0 range=1 | 85.0627 | deg | schematic |
| buffer_pm | tt cload=10p iload=0.5m range=0 | 74.1828 | deg | schematic |
| buffer_pm | tt cload=10p iload=0.5m range=1 | 85.4371 | deg | schematic |
| buffer_pm | tt cload=100p iload=-0.5m range=0 | 75.7044 | deg | schematic |
| buffer_pm | tt cload=100p iload=-0.5m range=1 | 86.2269 | deg | schematic |
| buffer_pm | tt cload=100p iload=0 range=0 | 66.8655 | deg | schematic |
| buffer_pm | tt cload=100p iload=0 range=1 | 81.7098 | deg | schematic |
| buffer_pm | tt cload=100p iload=0.5m range=0 | 73.8567 | deg | schematic |
| buffer_pm | tt cload=100p iload=0.5m range=1 | 85.3 | deg | schematic |
| buffer_pm | slow_cold cload=10p iload=-0.5m range=0 | 79.2289 | deg | schematic |
| buffer_pm | slow_cold cload=10p iload=-0.5m range=1 | 89.3183 | deg | schematic |
| buffer_pm | slow_cold cload=10p iload=0 range=0 | 74.025 | deg | schematic |
| buffer_pm | slow_cold cload=10p iload=0 range=1 | 86.6161 | deg | schematic |
| buffer_pm | slow_cold cload=10p iload=0.5m range=0 | 75.1611 | deg | schematic |
| buffer_pm | slow_cold cload=10p iload=0.5m range=1 | 87.0763 | deg | schematic |
| buffer_pm | slow_cold cload=100p iload=-0.5m range=0 | 77.4139 | deg | schematic |
| buffer_pm | slow_cold cload=100p iload=-0.5m range=1 | 88.3168 | deg | schematic |
| buffer_pm | slow_cold cload=100p iload=0 range=0 | 67.4767 | deg | schematic |
| buffer_pm | slow_cold cload=100p iload=0 range=1 | 83.2082 | deg | schematic |
| buffer_pm | slow_cold cload=100p iload=0.5m range=0 | 74.9019 | deg | schematic |
| buffer_pm | slow_cold cload=100p iload=0.5m range=1 | 86.9632 | deg | schematic |
| buffer_pm | fast_hot cload=10p iload=-0.5m range=0 | 76.3527 | deg | schematic |
| buffer_pm | fast_hot cload=10p iload=-0.5m range=1 | 85.206 | deg | schematic |
| buffer_pm | fast_hot cload=10p iload=0 range=0 | 72.0677 | deg | schematic |
| buffer_pm | fast_hot cload=10p iload=0 range=1 | 83.0187 | deg | schematic |
| buffer_pm | fast_hot cload=10p iload=0.5m range=0 | 72.7939 | deg | schematic |
| buffer_pm | fast_hot cload=10p iload=0.5m range=1 | 83.3225 | deg | schematic |
| buffer_pm | fast_hot cload=100p iload=-0.5m range=0 | 73.3985 | deg | schematic |
| buffer_pm | fast_hot cload=100p iload=-0.5m range=1 | 83.5939 | deg | schematic |
| buffer_pm | fast_hot cload=100p iload=0 range=0 | 65.4294 | deg | schematic |
| buffer_pm | fast_hot cload=100p iload=0 range=1 | 79.5621 | deg | schematic |
| buffer_pm | fast_hot cload=100p iload=0.5m range=0 | 72.3594 | deg | schematic |
| buffer_pm | fast_hot cload=100p iload=0.5m range=1 | 83.1431 | deg | schematic |
| core_pm | tt | 66.4312 | deg | schematic |
| core_pm | tt | 63.626 | deg | schematic |
| core_pm | slow_cold | 70.7873 | deg | schematic |
| core_pm | slow_cold | 61.6463 | deg | schematic |
| core_pm | fast_hot | 62.3232 | deg | schematic |
| core_pm | fast_hot | 66.5228 | deg | schematic |
| supply_current | tt range=0 | 112.492 | uA | schematic |
| supply_current | tt range=1 | 114.411 | uA | schematic |
| vce | tt temp=-20 vdd=3.6 | 0.830116 | V | schematic |
| vce | tt temp=85 vdd=3.6 | 0.678039 | V | schematic |
| vce | slow_cold temp=-20 vdd=3.6 | 0.836209 | V | schematic |
| vce | slow_cold temp=85 vdd=3.6 | 0.688315 | V | schematic |
| vce | fast_hot temp=-20 vdd=3.6 | 0.826545 | V | schematic |
| vce | fast_hot temp=85 vdd=3.6 | 0.672016 | V | schematic |
| model | tt | 0.0259345 | mV | schematic |
| model | slow_cold | 0.0203128 | mV | schematic |
| model | fast_hot | 0.0278684 | mV | schematic |
| startup_ss_85c_2v7 | slow_cold range=0 temp=85 | 31.1576 | us | schematic |
| startup_ss_85c_2v7 | slow_cold range=0 temp=85 | 19.3495 | us | schematic |
| startup_ss_85c_2v7 | slow_cold range=1 temp=85 | 30.9467 | us | schematic |
| startup_ss_85c_2v7 | slow_cold range=1 temp=85 | 25.6289 | us | schematic |
| core_pm_ss_85c_2v7 | slow_cold temp=85 | 71.3595 | deg | schematic |
| core_pm_ss_85c_2v7 | slow_cold temp=85 | 64.076 | deg | schematic |
| buffer_z_peaking | tt cload=10p iload=-0.5m range=0 | 0.821695 |  | schematic |
| buffer_z_peaking | tt cload=10p iload=-0.5m range=1 | 0.845345 |  | schematic |
| buffer_z_peaking | tt cload=10p iload=0 range=0 | 0.865209 |  | schematic |
| buffer_z_peaking | tt cload=10p iload=0 range=1 | 0.886762 |  | schematic |
| buffer_z_peaking | tt cload=10p iload=0.5m range=0 | 0.848409 |  | schematic |
| buffer_z_peaking | tt cload=10p iload=0.5m range=1 | 0.870988 |  | schematic |
| buffer_z_peaking | tt cload=100p iload=-0.5m range=0 | 0.985059 |  | schematic |
| buffer_z_peaking | tt cload=100p iload=-0.5m range=1 | 0.987554 |  | schematic |
| buffer_z_peaking | tt cload=100p iload=0 range=0 | 0.985818 |  | schematic |
| buffer_z_peaking | tt cload=100p iload=0 range=1 | 0.988203 |  | schematic |
| buffer_z_peaking | tt cload=100p iload=0.5m range=0 | 1.00411 |  | schematic |
| buffer_z_peaking | tt cload=100p iload=0.5m range=1 | 1.00477 |  | schematic |
| buffer_z_peaking | slow_cold cload=10p iload=-0.5m range=0 | 0.830721 |  | schematic |
| buffer_z_peaking | slow_cold cload=10p iload=-0.5m range=1 | 0.844703 |  | schematic |
| buffer_z_peaking | slow_cold cload=10p iload=0 range=0 | 0.884531 |  | schematic |
| buffer_z_peaking | slow_cold cload=10p iload=0 range=1 | 0.895052 |  | schematic |
| buffer_z_peaking | slow_cold cload=10p iload=0.5m range=0 | 0.862704 |  | schematic |
| buffer_z_peaking | slow_cold cload=10p iload=0.5m range=1 | 0.874788 |  | schematic |
| buffer_z_peaking | slow_cold cload=100p iload=-0.5m range=0 | 0.98728 |  | schematic |
| buffer_z_peaking | slow_cold cload=100p iload=-0.5m range=1 | 0.988391 |  | schematic |
| buffer_z_peaking | slow_cold cload=100p iload=0 range=0 | 0.98817 |  | schematic |
| buffer_z_peaking | slow_cold cload=100p iload=0 range=1 | 0.989171 |  | schematic |
| buffer_z_peaking | slow_cold cload=100p iload=0.5m range=0 | 0.988022 |  | schematic |
| buffer_z_peaking | slow_cold cload=100p iload=0.5m range=1 | 0.98904 |  | schematic |
| buffer_z_peaking | fast_hot cload=10p iload=-0.5m range=0 | 0.827421 |  | schematic |
| buffer_z_peaking | fast_hot cload=10p iload=-0.5m range=1 | 0.853155 |  | schematic |
| buffer_z_peaking | fast_hot cload=10p iload=0 range=0 | 0.863326 |  | schematic |
| buffer_z_peaking | fast_hot cload=10p iload=0 range=1 | 0.887148 |  | schematic |
| buffer_z_peaking | fast_hot cload=10p iload=0.5m range=0 | 0.850359 |  | schematic |
| buffer_z_peaking | fast_hot cload=10p iload=0.5m range=1 | 0.87509 |  | schematic |
| buffer_z_peaking | fast_hot cload=100p iload=-0.5m range=0 | 0.985101 |  | schematic |
| buffer_z_peaking | fast_hot cload=100p iload=-0.5m range=1 | 0.987823 |  | schematic |
| buffer_z_peaking | fast_hot cload=100p iload=0 range=0 | 0.985738 |  | schematic |
| buffer_z_peaking | fast_hot cload=100p iload=0 range=1 | 0.98836 |  | schematic |
| buffer_z_peaking | fast_hot cload=100p iload=0.5m range=0 | 1.03949 |  | schematic |
| buffer_z_peaking | fast_hot cload=100p iload=0.5m range=1 | 1.0383 |  | schematic |
| supply_current_range_mid | tt | 114.776 | uA | schematic |
| vref_range_mid_typical | tt | -0.189893 | % | schematic |
| vref_range_mid | tt | -0.189893 | % | schematic |
| vref_range_mid | slow_cold | 0.403516 | % | schematic |
| vref_range_mid | fast_hot | -0.809424 | % | schematic |
