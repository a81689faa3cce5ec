# Sign-off run of caduceusref

From the clean-clone run of .ci/run (empty HOME) on commit d51a0e3, the trimmed reference at its mid codes with bgr_core extracted with capacitance and the other ten leaves as transistor schematics. Its spec group passed 37 of 42 items in 1327 s, the five rows of the trim register's logic being open in signoff/pending, and the faults stage caught all three planted circuit faults (3 of 3), so the verdict was SIGNOFF OPEN. The whole run of .ci/run took 30:13 on 8 cores and 174.5 CPU-minutes (10400 s user, 72 s sys).

Written by scripts/signoff_record.py from build/signoff/caduceusref/spec/table.md and values.csv.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VREF error, both ranges, no load and 0.5 mA either way, typical | at least -0.5, at most 0.5 | -0.025451 | % | tt iload=0.5m range=0 | -0.025451 | 0.02354 | met on the schematic |
| VREF error, both ranges, no load and 0.5 mA either way | at least -2, at most 2 | -0.67693 | % | fast_hot iload=0.5m range=1 | -0.67693 | 0.62862 | met on the schematic |
| box-method temperature coefficient, -20 to 85 C, extracted core | at most 40 | 27.907 | ppm/C | fast_hot range=0 | 6.7444 | 27.907 | met on the schematic |
| box-method temperature coefficient at typical | at most 15 | 6.7444 | ppm/C | tt range=0 | 6.7444 | 6.7444 | met on the schematic (stretch) |
| standard deviation of VREF at 27 C under mismatch | at most 6 | 4.5155 | mV | tt range=0, sigma of 40 samples | 4.5155 | 4.5155 | met on the schematic |
| output noise, 1 Hz to 1 kHz, from .noise | at most 20 | 10.376 | uVrms | fast_hot range=0 | 8.7277 | 10.376 | met on the schematic |
| output noise, 1 Hz to 1 kHz, 2.048 V range | at most 30 | 21.302 | uVrms | fast_hot range=1 | 18.039 | 21.302 | met on the schematic (stretch) |
| supply rejection at 1 kHz, both ranges | at least 45 | 48.925 | dB | slow_cold range=1 | 48.925 | 58.18 | met on the schematic |
| time for VREF to come within 0.1% of final after a 10 us supply ramp, both ranges | at most 200 | 38.497 | us | slow_cold range=1 | 24.306 | 38.497 | met on the schematic |
| start-up circuit current once the reference runs | at most 100 | 51.152 | nA | fast_hot range=0 | 22.944 | 51.152 | met on the schematic |
| buffer phase margin, 10 pF and 100 pF, no load and 0.5 mA either way, both ranges | at least 45 | 66.234 | deg | fast_hot cload=100p iload=0 range=0 | 66.234 | 89.105 | met on the schematic |
| phase margin of every loop in the reference core | at least 45 | 58.169 | deg | fast_hot | 58.169 | 66.77 | met on the schematic |
| supply current, both ranges, no load, typical | at most 130 | 117.22 | uA | tt range=1 | 115.3 | 117.22 | met on the schematic |
| largest npn13G2 collector-emitter voltage at 3.6 V, hot and cold | at most 1.2 | 0.83623 | V | slow_cold temp=-20 vdd=3.6 | 0.67188 | 0.83623 | met on the schematic |
| model VREF against the transistors, -20 to 85 C, extracted core | at most 1 | 0.021959 | mV | tt | 0.016325 | 0.021959 | met on the schematic |
| failures of the trim register's self-checking bench against its model, on the RTL and on the synthesised netlist | at most 0 |  |  |  |  |  | not measured |
| outputs of the trim register that are unknown after reset, in Icarus | at most 0 |  |  |  |  |  | not measured |
| routing and design-rule violations of the trim register through the kit's stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| worst setup and hold slack of the routed trim register at the slow corner with a 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| worst setup and hold slack of the routed trim register at the fast corner with a 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| time for VREF to come within 0.1% of final after a 10 us supply ramp, ss, 2.7 V, 85 C, wcs passives and bipolars, both ranges | at most 200 | 31.725 | us | slow_cold range=0 temp=85 | 31.27 | 31.725 | met on the schematic |
| time for VREF to come back within 0.1% of its value before the hold, after VCORE is held at 0 V and d2 at VDD for 10 us with VDD up, both ranges | at most 200 | 24.679 | us | slow_cold range=1 | 16.296 | 24.679 | met on the schematic |
| phase margin of every loop in the reference core, ss, 2.7 V, 85 C, wcs passives and bipolars | at least 45 | 63.624 | deg | slow_cold temp=85 | 63.624 | 67.009 | met on the schematic |
| largest ratio of the output impedance to the load capacitor's, 10 pF and 100 pF, no load and 0.5 mA either way, both ranges | at most 1.5 | 1.0392 |  | fast_hot cload=100p iload=0.5m range=0 | 0.8235 | 1.0392 | met on the schematic |
| supply current with RANGE held at half the supply through 1 kohm, no load, typical | at most 130 | 117.59 | uA | tt | 117.59 | 117.59 | met on the schematic |
| VREF error from the nearer of 1.024 V and 2.048 V with RANGE held at half the supply, no load, typical | at least -0.5, at most 0.5 | -0.014551 | % | tt | -0.014551 | -0.014551 | met on the schematic |
| VREF error from the nearer of 1.024 V and 2.048 V with RANGE held at half the supply, no load | at least -2, at most 2 | -0.66079 | % | fast_hot | -0.66079 | 0.59585 | met on the schematic |
| slope dac alone, every step of the 128 codes positive | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| largest step of the slope dac alone, referred to VREF through R2 at the leg current of 27 C | at most 0.5 | 0.4909 | mV | slow_cold | 0.48203 | 0.4909 | met on the schematic |
| slope dac alone, code 0 against the mid code, referred to VREF | at most -29 | -30.324 | mV | fast_hot | -30.885 | -30.324 | met on the schematic |
| slope dac alone, code 127 against the mid code, referred to VREF | at least 29 | 29.891 | mV | fast_hot | 29.891 | 30.444 | met on the schematic |
| level string and tree alone, every step of the 64 codes positive | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| level string and tree alone, code 0 against the mid code, at 1.024 V | at most -8 | -8.1609 | mV | slow_cold | -8.1786 | -8.1609 | met on the schematic |
| level string and tree alone, code 63 against the mid code, at 1.024 V | at least 7.75 | 7.9059 | mV | slow_cold | 7.9059 | 7.9227 | met on the schematic |
| largest distance of any level shifter output from its reset rail, VDDD absent and VDDD removed after a non-mid code | at most 0.01 | 0.000152 | V | fast_hot | 8.6e-05 | 0.000152 | met on the schematic |
| VREF after VDDD is removed from a part trimmed to a code that flips every shifter, against VREF with VDDD absent from power-up | at most 0.1 | 0.004 | mV | slow_cold | 0 | 0.004 | met on the schematic |
| rise of the supply current after VDDD is removed from a trimmed part, against VDDD absent from power-up | at most 0.5 | -0.0002 | uA | slow_cold | -0.0007 | -0.0002 | met on the schematic |
| VREF at 27 C after the one-temperature trim, against 1.024 V | at least -0.05, at most 0.05 | -0.014034 | % | tt | -0.014034 | 0.011917 | met on the schematic |
| VREF at 27 C after the two-temperature trim, against 1.024 V | at least -0.05, at most 0.05 | -0.010681 | % | tt | -0.010681 | 0.0072361 | met on the schematic |
| box-method temperature coefficient, -20 to 85 C, after the one-temperature trim | at most 18 | 11.585 | ppm/C | fast_hot | 4.5848 | 11.585 | met on the schematic |
| box-method temperature coefficient, -20 to 85 C, after the two-temperature trim | at most 2.5 | 1.337 | ppm/C | tt | 1.2036 | 1.337 | met on the schematic |
| distance of the zero-tilt slope code from the nearer end of the slope range | at least 0 | 43.829 |  | fast_hot | 43.829 | 58.386 | met on the schematic |
| level code 0 against the mid code at the mid slope code, whole circuit at 27 C | at most -8 | -8.1395 | mV | fast_hot | -8.1948 | -8.1395 | met on the schematic |
| level code 63 against the mid code at the mid slope code, whole circuit at 27 C | at least 7.75 | 7.8851 | mV | fast_hot | 7.8851 | 7.9387 | met on the schematic |

## Every value

| Row | Where | Value | Unit | Netlist |
|---|---|---|---|---|
| vref_typical | tt iload=-0.5m range=0 | 0.0235401 | % | schematic |
| vref_typical | tt iload=-0.5m range=1 | 0.0227731 | % | schematic |
| vref_typical | tt iload=0 range=0 | -0.0140339 | % | schematic |
| vref_typical | tt iload=0 range=1 | -0.0145687 | % | schematic |
| vref_typical | tt iload=0.5m range=0 | -0.0254513 | % | schematic |
| vref_typical | tt iload=0.5m range=1 | -0.0253181 | % | schematic |
| vref_corners | tt iload=-0.5m range=0 | 0.0235401 | % | schematic |
| vref_corners | tt iload=-0.5m range=1 | 0.0227731 | % | schematic |
| vref_corners | tt iload=0 range=0 | -0.0140339 | % | schematic |
| vref_corners | tt iload=0 range=1 | -0.0145687 | % | schematic |
| vref_corners | tt iload=0.5m range=0 | -0.0254513 | % | schematic |
| vref_corners | tt iload=0.5m range=1 | -0.0253181 | % | schematic |
| vref_corners | slow_cold iload=-0.5m range=0 | 0.628624 | % | schematic |
| vref_corners | slow_cold iload=-0.5m range=1 | 0.628019 | % | schematic |
| vref_corners | slow_cold iload=0 range=0 | 0.596313 | % | schematic |
| vref_corners | slow_cold iload=0 range=1 | 0.595854 | % | schematic |
| vref_corners | slow_cold iload=0.5m range=0 | 0.587481 | % | schematic |
| vref_corners | slow_cold iload=0.5m range=1 | 0.587611 | % | schematic |
| vref_corners | fast_hot iload=-0.5m range=0 | -0.614146 | % | schematic |
| vref_corners | fast_hot iload=-0.5m range=1 | -0.615389 | % | schematic |
| vref_corners | fast_hot iload=0 range=0 | -0.659914 | % | schematic |
| vref_corners | fast_hot iload=0 range=1 | -0.6608 | % | schematic |
| vref_corners | fast_hot iload=0.5m range=0 | -0.676836 | % | schematic |
| vref_corners | fast_hot iload=0.5m range=1 | -0.676931 | % | schematic |
| tc | tt range=0 | 6.74442 | ppm/C | schematic |
| tc | slow_cold range=0 | 27.727 | ppm/C | schematic |
| tc | fast_hot range=0 | 27.907 | ppm/C | schematic |
| tc_typical | tt range=0 | 6.74442 | ppm/C | schematic |
| vref_sigma | tt range=0, sigma of 40 samples | 4.51554 | mV | schematic |
| noise | tt range=0 | 9.47935 | uVrms | schematic |
| noise | slow_cold range=0 | 8.72765 | uVrms | schematic |
| noise | fast_hot range=0 | 10.3759 | uVrms | schematic |
| noise_2v048 | tt range=1 | 19.5267 | uVrms | schematic |
| noise_2v048 | slow_cold range=1 | 18.0386 | uVrms | schematic |
| noise_2v048 | fast_hot range=1 | 21.3017 | uVrms | schematic |
| psrr | tt range=0 | 56.8765 | dB | schematic |
| psrr | tt range=1 | 51.0123 | dB | schematic |
| psrr | slow_cold range=0 | 54.8206 | dB | schematic |
| psrr | slow_cold range=1 | 48.9249 | dB | schematic |
| psrr | fast_hot range=0 | 58.1804 | dB | schematic |
| psrr | fast_hot range=1 | 52.3387 | dB | schematic |
| startup | tt range=0 | 29.8843 | us | schematic |
| startup | tt range=1 | 30.2117 | us | schematic |
| startup | slow_cold range=0 | 36.2927 | us | schematic |
| startup | slow_cold range=1 | 38.4971 | us | schematic |
| startup | fast_hot range=0 | 25.2317 | us | schematic |
| startup | fast_hot range=1 | 24.3065 | us | schematic |
| startup_idle | tt range=0 | 37.3399 | nA | schematic |
| startup_idle | tt range=1 | 37.3398 | nA | schematic |
| startup_idle | slow_cold range=0 | 22.9444 | nA | schematic |
| startup_idle | slow_cold range=1 | 22.9444 | nA | schematic |
| startup_idle | fast_hot range=0 | 51.1519 | nA | schematic |
| startup_idle | fast_hot range=1 | 51.1518 | nA | schematic |
| buffer_pm | tt cload=10p iload=-0.5m range=0 | 78.4137 | deg | schematic |
| buffer_pm | tt cload=10p iload=-0.5m range=1 | 87.3189 | deg | schematic |
| buffer_pm | tt cload=10p iload=0 range=0 | 73.8211 | deg | schematic |
| buffer_pm | tt cload=10p iload=0 range=1 | 84.9148 | deg | schematic |
| buffer_pm | tt cload=10p iload=0.5m range=0 | 74.6944 | deg | schematic |
| buffer_pm | tt cload=10p iload=0.5m range=1 | 85.2878 | deg | schematic |
| buffer_pm | tt cload=100p iload=-0.5m range=0 | 76.1661 | deg | schematic |
| buffer_pm | tt cload=100p iload=-0.5m range=1 | 86.0723 | deg | schematic |
| buffer_pm | tt cload=100p iload=0 range=0 | 67.4881 | deg | schematic |
| buffer_pm | tt cload=100p iload=0 range=1 | 81.591 | deg | schematic |
| buffer_pm | tt cload=100p iload=0.5m range=0 | 74.3885 | deg | schematic |
| buffer_pm | tt cload=100p iload=0.5m range=1 | 85.1524 | deg | schematic |
| buffer_pm | slow_cold cload=10p iload=-0.5m range=0 | 79.4404 | deg | schematic |
| buffer_pm | slow_cold cload=10p iload=-0.5m range=1 | 89.1047 | deg | schematic |
| buffer_pm | slow_cold cload=10p iload=0 range=0 | 74.3252 | deg | schematic |
| buffer_pm | slow_cold cload=10p iload=0 range=1 | 86.4208 | deg | schematic |
| buffer_pm | slow_cold cload=10p iload=0.5m range=0 | 75.4535 | deg | schematic |
| buffer_pm | slow_cold cload=10p iload=0.5m range=1 | 86.8806 | deg | schematic |
| buffer_pm | slow_cold cload=100p iload=-0.5m range=0 | 77.6571 | deg | schematic |
| buffer_pm | slow_cold cload=100p iload=-0.5m range=1 | 88.1108 | deg | schematic |
| buffer_pm | slow_cold cload=100p iload=0 range=0 | 67.8787 | deg | schematic |
| buffer_pm | slow_cold cload=100p iload=0 range=1 | 83.0386 | deg | schematic |
| buffer_pm | slow_cold cload=100p iload=0.5m range=0 | 75.2079 | deg | schematic |
| buffer_pm | slow_cold cload=100p iload=0.5m range=1 | 86.7693 | deg | schematic |
| buffer_pm | fast_hot cload=10p iload=-0.5m range=0 | 76.9201 | deg | schematic |
| buffer_pm | fast_hot cload=10p iload=-0.5m range=1 | 85.0382 | deg | schematic |
| buffer_pm | fast_hot cload=10p iload=0 range=0 | 72.7429 | deg | schematic |
| buffer_pm | fast_hot cload=10p iload=0 range=1 | 82.8696 | deg | schematic |
| buffer_pm | fast_hot cload=10p iload=0.5m range=0 | 73.4706 | deg | schematic |
| buffer_pm | fast_hot cload=10p iload=0.5m range=1 | 83.1728 | deg | schematic |
| buffer_pm | fast_hot cload=100p iload=-0.5m range=0 | 74.026 | deg | schematic |
| buffer_pm | fast_hot cload=100p iload=-0.5m range=1 | 83.4421 | deg | schematic |
| buffer_pm | fast_hot cload=100p iload=0 range=0 | 66.2339 | deg | schematic |
| buffer_pm | fast_hot cload=100p iload=0 range=1 | 79.448 | deg | schematic |
| buffer_pm | fast_hot cload=100p iload=0.5m range=0 | 73.0696 | deg | schematic |
| buffer_pm | fast_hot cload=100p iload=0.5m range=1 | 82.9963 | deg | schematic |
| core_pm | tt | 62.4362 | deg | schematic |
| core_pm | tt | 63.1949 | deg | schematic |
| core_pm | slow_cold | 66.7704 | deg | schematic |
| core_pm | slow_cold | 61.2516 | deg | schematic |
| core_pm | fast_hot | 58.1685 | deg | schematic |
| core_pm | fast_hot | 66.1316 | deg | schematic |
| supply_current | tt range=0 | 115.303 | uA | schematic |
| supply_current | tt range=1 | 117.225 | uA | schematic |
| vce | tt temp=-20 vdd=3.6 | 0.83014 | V | schematic |
| vce | tt temp=85 vdd=3.6 | 0.677903 | V | schematic |
| vce | slow_cold temp=-20 vdd=3.6 | 0.836226 | V | schematic |
| vce | slow_cold temp=85 vdd=3.6 | 0.688178 | V | schematic |
| vce | fast_hot temp=-20 vdd=3.6 | 0.826573 | V | schematic |
| vce | fast_hot temp=85 vdd=3.6 | 0.671878 | V | schematic |
| model | tt | 0.0219588 | mV | schematic |
| model | slow_cold | 0.0163246 | mV | schematic |
| model | fast_hot | 0.0209797 | mV | schematic |
| startup_ss_85c_2v7 | slow_cold range=0 temp=85 | 31.7247 | us | schematic |
| startup_ss_85c_2v7 | slow_cold range=1 temp=85 | 31.2704 | us | schematic |
| startup_zero_state | tt range=0 | 17.7395 | us | schematic |
| startup_zero_state | tt range=1 | 21.6857 | us | schematic |
| startup_zero_state | slow_cold range=0 | 19.7903 | us | schematic |
| startup_zero_state | slow_cold range=1 | 24.6791 | us | schematic |
| startup_zero_state | fast_hot range=0 | 16.2964 | us | schematic |
| startup_zero_state | fast_hot range=1 | 19.3017 | us | schematic |
| core_pm_ss_85c_2v7 | slow_cold temp=85 | 67.0086 | deg | schematic |
| core_pm_ss_85c_2v7 | slow_cold temp=85 | 63.6243 | deg | schematic |
| buffer_z_peaking | tt cload=10p iload=-0.5m range=0 | 0.823496 |  | schematic |
| buffer_z_peaking | tt cload=10p iload=-0.5m range=1 | 0.84621 |  | schematic |
| buffer_z_peaking | tt cload=10p iload=0 range=0 | 0.867369 |  | schematic |
| buffer_z_peaking | tt cload=10p iload=0 range=1 | 0.887903 |  | schematic |
| buffer_z_peaking | tt cload=10p iload=0.5m range=0 | 0.850444 |  | schematic |
| buffer_z_peaking | tt cload=10p iload=0.5m range=1 | 0.872025 |  | schematic |
| buffer_z_peaking | tt cload=100p iload=-0.5m range=0 | 0.985338 |  | schematic |
| buffer_z_peaking | tt cload=100p iload=-0.5m range=1 | 0.987697 |  | schematic |
| buffer_z_peaking | tt cload=100p iload=0 range=0 | 0.986101 |  | schematic |
| buffer_z_peaking | tt cload=100p iload=0 range=1 | 0.988352 |  | schematic |
| buffer_z_peaking | tt cload=100p iload=0.5m range=0 | 1.00312 |  | schematic |
| buffer_z_peaking | tt cload=100p iload=0.5m range=1 | 1.00432 |  | schematic |
| buffer_z_peaking | slow_cold cload=10p iload=-0.5m range=0 | 0.832199 |  | schematic |
| buffer_z_peaking | slow_cold cload=10p iload=-0.5m range=1 | 0.845652 |  | schematic |
| buffer_z_peaking | slow_cold cload=10p iload=0 range=0 | 0.886163 |  | schematic |
| buffer_z_peaking | slow_cold cload=10p iload=0 range=1 | 0.896187 |  | schematic |
| buffer_z_peaking | slow_cold cload=10p iload=0.5m range=0 | 0.864299 |  | schematic |
| buffer_z_peaking | slow_cold cload=10p iload=0.5m range=1 | 0.875852 |  | schematic |
| buffer_z_peaking | slow_cold cload=100p iload=-0.5m range=0 | 0.987476 |  | schematic |
| buffer_z_peaking | slow_cold cload=100p iload=-0.5m range=1 | 0.988528 |  | schematic |
| buffer_z_peaking | slow_cold cload=100p iload=0 range=0 | 0.988364 |  | schematic |
| buffer_z_peaking | slow_cold cload=100p iload=0 range=1 | 0.989309 |  | schematic |
| buffer_z_peaking | slow_cold cload=100p iload=0.5m range=0 | 0.988217 |  | schematic |
| buffer_z_peaking | slow_cold cload=100p iload=0.5m range=1 | 0.989179 |  | schematic |
| buffer_z_peaking | fast_hot cload=10p iload=-0.5m range=0 | 0.82946 |  | schematic |
| buffer_z_peaking | fast_hot cload=10p iload=-0.5m range=1 | 0.854103 |  | schematic |
| buffer_z_peaking | fast_hot cload=10p iload=0 range=0 | 0.865663 |  | schematic |
| buffer_z_peaking | fast_hot cload=10p iload=0 range=1 | 0.88833 |  | schematic |
| buffer_z_peaking | fast_hot cload=10p iload=0.5m range=0 | 0.852604 |  | schematic |
| buffer_z_peaking | fast_hot cload=10p iload=0.5m range=1 | 0.876193 |  | schematic |
| buffer_z_peaking | fast_hot cload=100p iload=-0.5m range=0 | 0.985403 |  | schematic |
| buffer_z_peaking | fast_hot cload=100p iload=-0.5m range=1 | 0.987972 |  | schematic |
| buffer_z_peaking | fast_hot cload=100p iload=0 range=0 | 0.986043 |  | schematic |
| buffer_z_peaking | fast_hot cload=100p iload=0 range=1 | 0.988514 |  | schematic |
| buffer_z_peaking | fast_hot cload=100p iload=0.5m range=0 | 1.03919 |  | schematic |
| buffer_z_peaking | fast_hot cload=100p iload=0.5m range=1 | 1.03819 |  | schematic |
| supply_current_range_mid | tt | 117.59 | uA | schematic |
| vref_range_mid_typical | tt | -0.0145508 | % | schematic |
| vref_range_mid | tt | -0.0145508 | % | schematic |
| vref_range_mid | slow_cold | 0.59585 | % | schematic |
| vref_range_mid | fast_hot | -0.660791 | % | schematic |
| slope_monotonic | tt | 1 |  | schematic |
| slope_monotonic | slow_cold | 1 |  | schematic |
| slope_monotonic | fast_hot | 1 |  | schematic |
| slope_step | tt | 0.486691 | mV | schematic |
| slope_step | slow_cold | 0.4909 | mV | schematic |
| slope_step | fast_hot | 0.482031 | mV | schematic |
| slope_range_low | tt | -30.6182 | mV | schematic |
| slope_range_low | slow_cold | -30.8853 | mV | schematic |
| slope_range_low | fast_hot | -30.3238 | mV | schematic |
| slope_range_high | tt | 30.1808 | mV | schematic |
| slope_range_high | slow_cold | 30.4439 | mV | schematic |
| slope_range_high | fast_hot | 29.8907 | mV | schematic |
| level_monotonic | tt | 1 |  | schematic |
| level_monotonic | slow_cold | 1 |  | schematic |
| level_monotonic | fast_hot | 1 |  | schematic |
| level_range_low | tt | -8.17041 | mV | schematic |
| level_range_low | slow_cold | -8.16092 | mV | schematic |
| level_range_low | fast_hot | -8.17862 | mV | schematic |
| level_range_high | tt | 7.91509 | mV | schematic |
| level_range_high | slow_cold | 7.90589 | mV | schematic |
| level_range_high | fast_hot | 7.92268 | mV | schematic |
| vddd_off_shifters | tt | 0.000116 | V | schematic |
| vddd_off_shifters | slow_cold | 8.6e-05 | V | schematic |
| vddd_off_shifters | fast_hot | 0.000152 | V | schematic |
| vddd_off_vref | tt | 0 | mV | schematic |
| vddd_off_vref | slow_cold | 0.004 | mV | schematic |
| vddd_off_vref | fast_hot | 0 | mV | schematic |
| vddd_off_supply | tt | -0.0004 | uA | schematic |
| vddd_off_supply | slow_cold | -0.0002 | uA | schematic |
| vddd_off_supply | fast_hot | -0.0007 | uA | schematic |
| trim_one_temp_vref | tt | -0.014034 | % | schematic |
| trim_one_temp_vref | slow_cold | 0.0119173 | % | schematic |
| trim_one_temp_vref | fast_hot | 0.0106098 | % | schematic |
| trim_two_temp_vref | tt | -0.0106814 | % | schematic |
| trim_two_temp_vref | slow_cold | 0.00723609 | % | schematic |
| trim_two_temp_vref | fast_hot | -0.00459128 | % | schematic |
| trim_one_temp_tc | tt | 6.74438 | ppm/C | schematic |
| trim_one_temp_tc | slow_cold | 4.58477 | ppm/C | schematic |
| trim_one_temp_tc | fast_hot | 11.5851 | ppm/C | schematic |
| trim_two_temp_tc | tt | 1.33702 | ppm/C | schematic |
| trim_two_temp_tc | slow_cold | 1.23915 | ppm/C | schematic |
| trim_two_temp_tc | fast_hot | 1.20362 | ppm/C | schematic |
| trim_zero_slope_margin | tt | 58.3855 |  | schematic |
| trim_zero_slope_margin | slow_cold | 44.4118 |  | schematic |
| trim_zero_slope_margin | fast_hot | 43.8288 |  | schematic |
| trim_level_low | tt | -8.154 | mV | schematic |
| trim_level_low | slow_cold | -8.1948 | mV | schematic |
| trim_level_low | fast_hot | -8.13951 | mV | schematic |
| trim_level_high | tt | 7.89919 | mV | schematic |
| trim_level_high | slow_cold | 7.93871 | mV | schematic |
| trim_level_high | fast_hot | 7.88507 | mV | schematic |
