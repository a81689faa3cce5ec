# Datasheet runs

Curves and figures of the datasheet on the schematic of all seven leaves, transistors throughout, 100 pF on VREF, VDD fed through 1 ohm and RANGE through 1 kohm. Each run is one deck of benches/datasheet/ at one corner, with the models, temperature and supply of scripts/kit.py. The corners are tt (3.3 V, 27 C), slow_cold (ss, 2.7 V, -20 C, wcs passives and bipolars) and fast_hot (ff, 3.6 V, 85 C, bcs). The curve tables stay in build/datasheet/ and are drawn by `make datasheet-plots` (scripts/datasheet_plots.py).

Made by `make datasheet-runs` (scripts/datasheet_runs.py), 32 runs in 4.1 minutes, at most 2 at a time. One run is made again by `python3 scripts/datasheet_runs.py --only RUN`, with RUN from the tables' Run column. Operating-point decks settle the circuit by the transient of benches/settle_control.inc first and refuse an operating point away from the target. Transient decks start from a 10 us supply ramp, save only the nodes that they measure and hold the time step to 0.2 us at most. Settling times are to within 0.1 % of the value that VREF holds over the last 5 us before the next edge, counted from the start of the edge.

## Supply rejection

Deck benches/datasheet/psrr_sweep.sp. AC of VREF from 1 V on the supply, at the operating point, whose VREF is given last.

| Run | Corner | Range | 10 Hz (dB) | 100 Hz (dB) | 1 kHz (dB) | 10 kHz (dB) | 100 kHz (dB) | 1 MHz (dB) | Least (dB) | at | VREF (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| `psrr_sweep_tt_range_0` | tt | 1.024 V | 92.6 | 81.7 | 62.1 | 42.1 | 22.4 | 36.3 | 20.9 | 158 kHz | 1.0219 |
| `psrr_sweep_tt_range_1` | tt | 2.048 V | 86.5 | 76.0 | 56.3 | 36.4 | 20.8 | 36.1 | 20.6 | 126 kHz | 2.0438 |
| `psrr_sweep_slow_cold_range_0` | slow_cold | 1.024 V | 98.8 | 79.3 | 59.3 | 39.3 | 20.6 | 36.4 | 20.0 | 126 kHz | 1.0286 |
| `psrr_sweep_slow_cold_range_1` | slow_cold | 2.048 V | 93.0 | 73.5 | 53.5 | 33.6 | 19.7 | 36.0 | 19.7 | 100 kHz | 2.0571 |
| `psrr_sweep_fast_hot_range_0` | fast_hot | 1.024 V | 78.1 | 77.0 | 63.5 | 43.7 | 23.3 | 35.9 | 20.8 | 178 kHz | 1.0148 |
| `psrr_sweep_fast_hot_range_1` | fast_hot | 2.048 V | 72.2 | 71.2 | 57.8 | 38.0 | 21.1 | 35.9 | 20.4 | 141 kHz | 2.0296 |

## Output noise

Deck benches/datasheet/noise_density.sp. `.noise` of VREF, 20 points a decade, and its integral over each band.

| Run | Corner | Range | 0.1 Hz (nV/rtHz) | 1 Hz (nV/rtHz) | 10 Hz (nV/rtHz) | 100 Hz (nV/rtHz) | 1 kHz (nV/rtHz) | 10 kHz (nV/rtHz) | 100 kHz (nV/rtHz) | VREF (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| `noise_density_tt_range_0` | tt | 1.024 V | 13156 | 3613 | 1013 | 322 | 176 | 160 | 208 | 1.0219 |
| `noise_density_tt_range_1` | tt | 2.048 V | 26464 | 7283 | 2050 | 663 | 376 | 341 | 271 | 2.0438 |

| Run | 0.1 Hz to 10 Hz (uVrms) | 1 Hz to 1 kHz (uVrms) | 10 Hz to 100 kHz (uVrms) |
|---|---|---|---|
| `noise_density_tt_range_0` | 7.82 | 9.37 | 57.16 |
| `noise_density_tt_range_1` | 15.77 | 19.32 | 98.87 |

## Start-up

Deck benches/datasheet/startup_wave.sp. VREF from a 10 us supply ramp, RANGE following the supply. The settling time is counted from the start of the ramp.

| Run | Corner | Range | Settled VREF (V) | Highest VREF (V) | Time to 0.1 % (us) |
|---|---|---|---|---|---|
| `startup_wave_slow_cold_range_0` | slow_cold | 1.024 V | 1.0285 | 1.1026 | 36.9 |
| `startup_wave_slow_cold_range_1` | slow_cold | 2.048 V | 2.0571 | 2.1082 | 37.6 |

## RANGE switching

Deck benches/datasheet/range_switch.sp. RANGE rises at 150 us and falls at 300 us, each edge 10 ns at the source and through 1 kohm.

| Run | Corner | Edge | VREF before (V) | VREF after (V) | Overshoot past the value after (mV) | Time to 0.1 % (us) |
|---|---|---|---|---|---|---|
| `range_switch_tt` | tt | RANGE rises | 1.0219 | 2.0438 | 0.00 | 16.91 |
| `range_switch_tt` | tt | RANGE falls | 2.0438 | 1.0219 | 1.33 | 8.48 |
| `range_switch_slow_cold` | slow_cold | RANGE rises | 1.0285 | 2.0571 | 0.00 | 21.35 |
| `range_switch_slow_cold` | slow_cold | RANGE falls | 2.0571 | 1.0285 | 0.48 | 10.69 |
| `range_switch_fast_hot` | fast_hot | RANGE rises | 1.0148 | 2.0296 | 0.00 | 13.32 |
| `range_switch_fast_hot` | fast_hot | RANGE falls | 2.0296 | 1.0148 | 4.57 | 6.51 |

## Load steps

Deck benches/datasheet/load_step.sp. 0.5 mA sourced and then sunk, each edge 100 ns, 100 us apart. The shift is the settled value after the edge less the value before it. VREF swings across its final value several times after each edge, so the run at tt on the 1.024 V range is repeated with the time step held to 10 ns (`load_step_tt_range_0_fine`) to show that the ringing is the circuit's and not the step's.

| Run | Corner | Range | Edge | Peak deviation (mV) | Shift (mV) | Time to 0.1 % (us) |
|---|---|---|---|---|---|---|
| `load_step_tt_range_0` | tt | 1.024 V | source on | -261.68 | -0.117 | 3.65 |
| `load_step_tt_range_0` | tt | 1.024 V | source off | +204.83 | +0.117 | 3.20 |
| `load_step_tt_range_0` | tt | 1.024 V | sink on | +393.05 | +0.385 | 4.72 |
| `load_step_tt_range_0` | tt | 1.024 V | sink off | -372.75 | -0.385 | 6.16 |
| `load_step_tt_range_1` | tt | 2.048 V | source on | -254.67 | -0.220 | 7.18 |
| `load_step_tt_range_1` | tt | 2.048 V | source off | +204.94 | +0.220 | 5.93 |
| `load_step_tt_range_1` | tt | 2.048 V | sink on | +393.29 | +0.765 | 11.36 |
| `load_step_tt_range_1` | tt | 2.048 V | sink off | -378.25 | -0.765 | 11.75 |
| `load_step_slow_cold_range_0` | slow_cold | 1.024 V | source on | -259.45 | -0.090 | 4.38 |
| `load_step_slow_cold_range_0` | slow_cold | 1.024 V | source off | +223.50 | +0.090 | 3.54 |
| `load_step_slow_cold_range_0` | slow_cold | 1.024 V | sink on | +394.87 | +0.331 | 6.58 |
| `load_step_slow_cold_range_0` | slow_cold | 1.024 V | sink off | -371.19 | -0.331 | 7.55 |
| `load_step_slow_cold_range_1` | slow_cold | 2.048 V | source on | -252.28 | -0.169 | 8.58 |
| `load_step_slow_cold_range_1` | slow_cold | 2.048 V | source off | +218.17 | +0.169 | 7.02 |
| `load_step_slow_cold_range_1` | slow_cold | 2.048 V | sink on | +393.01 | +0.659 | 14.11 |
| `load_step_slow_cold_range_1` | slow_cold | 2.048 V | sink off | -374.60 | -0.659 | 14.51 |
| `load_step_fast_hot_range_0` | fast_hot | 1.024 V | source on | -267.59 | -0.173 | 2.96 |
| `load_step_fast_hot_range_0` | fast_hot | 1.024 V | source off | +198.51 | +0.173 | 2.97 |
| `load_step_fast_hot_range_0` | fast_hot | 1.024 V | sink on | +398.69 | +0.469 | 4.01 |
| `load_step_fast_hot_range_0` | fast_hot | 1.024 V | sink off | -382.43 | -0.469 | 5.01 |
| `load_step_fast_hot_range_1` | fast_hot | 2.048 V | source on | -263.08 | -0.330 | 5.97 |
| `load_step_fast_hot_range_1` | fast_hot | 2.048 V | source off | +195.57 | +0.330 | 4.98 |
| `load_step_fast_hot_range_1` | fast_hot | 2.048 V | sink on | +401.36 | +0.931 | 9.09 |
| `load_step_fast_hot_range_1` | fast_hot | 2.048 V | sink off | -390.21 | -0.931 | 9.52 |
| `load_step_tt_range_0_fine` | tt | 1.024 V | source on | -262.34 | -0.117 | 3.83 |
| `load_step_tt_range_0_fine` | tt | 1.024 V | source off | +208.22 | +0.117 | 3.15 |
| `load_step_tt_range_0_fine` | tt | 1.024 V | sink on | +392.91 | +0.385 | 4.84 |
| `load_step_tt_range_0_fine` | tt | 1.024 V | sink off | -372.39 | -0.385 | 6.14 |

## Supply steps

Deck benches/datasheet/supply_step.sp. VDD steps from 3 V to 3.6 V in 1 us and back, 100 us apart, with RANGE driven from the supply. The corner's models and temperature apply, not its supply.

| Run | Corner | Range | Edge | Peak deviation (mV) | Shift (mV) | Time to 0.1 % (us) |
|---|---|---|---|---|---|---|
| `supply_step_tt_range_0` | tt | 1.024 V | VDD up | +32.276 | +0.019 | 8.19 |
| `supply_step_tt_range_0` | tt | 1.024 V | VDD down | -32.962 | -0.019 | 8.47 |
| `supply_step_tt_range_1` | tt | 2.048 V | VDD up | +38.396 | +0.039 | 8.43 |
| `supply_step_tt_range_1` | tt | 2.048 V | VDD down | -39.353 | -0.039 | 8.82 |
| `supply_step_slow_cold_range_0` | slow_cold | 1.024 V | VDD up | +32.421 | +0.017 | 8.80 |
| `supply_step_slow_cold_range_0` | slow_cold | 1.024 V | VDD down | -33.480 | -0.017 | 9.17 |
| `supply_step_slow_cold_range_1` | slow_cold | 2.048 V | VDD up | +37.875 | +0.035 | 10.57 |
| `supply_step_slow_cold_range_1` | slow_cold | 2.048 V | VDD down | -39.063 | -0.035 | 11.04 |
| `supply_step_fast_hot_range_0` | fast_hot | 1.024 V | VDD up | +32.518 | +0.022 | 7.56 |
| `supply_step_fast_hot_range_0` | fast_hot | 1.024 V | VDD down | -32.897 | -0.022 | 7.79 |
| `supply_step_fast_hot_range_1` | fast_hot | 2.048 V | VDD up | +39.490 | +0.043 | 6.77 |
| `supply_step_fast_hot_range_1` | fast_hot | 2.048 V | VDD down | -40.183 | -0.043 | 7.07 |

## Supply current by block

Deck benches/datasheet/idd_blocks.sp. The leaves are wired as in circuits/caduceusref.spice, each leaf's VDD through its own 0 V source in the bench, at the operating point with no load. bgr_core and curv_rz have no VDD pin. The leaves add up to the supply current within 0.01 %.

| Run | Corner | Range | bgr_loads (uA) | bgr_amp (uA) | bgr_start (uA) | curv_bias (uA) | ref_buffer (uA) | VDD in all (uA) | VREF (V) |
|---|---|---|---|---|---|---|---|---|---|
| `idd_blocks_tt_range_0` | tt | 1.024 V | 31.277 | 34.095 | 0.037 | 5.038 | 41.891 | 112.338 | 1.0219 |
| `idd_blocks_tt_range_1` | tt | 2.048 V | 31.277 | 34.095 | 0.037 | 5.038 | 43.808 | 114.255 | 2.0438 |
| `idd_blocks_slow_cold_range_0` | slow_cold | 1.024 V | 25.025 | 23.080 | 0.023 | 4.481 | 30.156 | 82.765 | 1.0286 |
| `idd_blocks_slow_cold_range_1` | slow_cold | 2.048 V | 25.025 | 23.080 | 0.023 | 4.481 | 31.725 | 84.335 | 2.0571 |
| `idd_blocks_fast_hot_range_0` | fast_hot | 1.024 V | 39.844 | 42.860 | 0.051 | 5.735 | 57.644 | 146.135 | 1.0148 |
| `idd_blocks_fast_hot_range_1` | fast_hot | 2.048 V | 39.844 | 42.860 | 0.051 | 5.735 | 59.860 | 148.351 | 2.0296 |

The RANGE pin draws less than 1 pA in these runs.

## Run times

| Run | Wall time (s) | Result |
|---|---|---|
| `psrr_sweep_tt_range_0` | 17 | figures above |
| `psrr_sweep_tt_range_1` | 16 | figures above |
| `psrr_sweep_slow_cold_range_0` | 15 | figures above |
| `psrr_sweep_slow_cold_range_1` | 16 | figures above |
| `psrr_sweep_fast_hot_range_0` | 15 | figures above |
| `psrr_sweep_fast_hot_range_1` | 15 | figures above |
| `noise_density_tt_range_0` | 15 | figures above |
| `noise_density_tt_range_1` | 15 | figures above |
| `startup_wave_slow_cold_range_0` | 6 | figures above |
| `startup_wave_slow_cold_range_1` | 6 | figures above |
| `range_switch_tt` | 9 | figures above |
| `range_switch_slow_cold` | 10 | figures above |
| `range_switch_fast_hot` | 9 | figures above |
| `load_step_tt_range_0` | 11 | figures above |
| `load_step_tt_range_1` | 10 | figures above |
| `load_step_slow_cold_range_0` | 12 | figures above |
| `load_step_slow_cold_range_1` | 12 | figures above |
| `load_step_fast_hot_range_0` | 11 | figures above |
| `load_step_fast_hot_range_1` | 10 | figures above |
| `load_step_tt_range_0_fine` | 134 | figures above |
| `supply_step_tt_range_0` | 7 | figures above |
| `supply_step_tt_range_1` | 7 | figures above |
| `supply_step_slow_cold_range_0` | 8 | figures above |
| `supply_step_slow_cold_range_1` | 8 | figures above |
| `supply_step_fast_hot_range_0` | 7 | figures above |
| `supply_step_fast_hot_range_1` | 7 | figures above |
| `idd_blocks_tt_range_0` | 14 | figures above |
| `idd_blocks_tt_range_1` | 14 | figures above |
| `idd_blocks_slow_cold_range_0` | 14 | figures above |
| `idd_blocks_slow_cold_range_1` | 15 | figures above |
| `idd_blocks_fast_hot_range_0` | 14 | figures above |
| `idd_blocks_fast_hot_range_1` | 14 | figures above |

## Failed and not run

- Output noise density at slow_cold and fast_hot was not run. The sign-off noise rows cover those corners from 1 Hz to 1 kHz.
- Start-up waveforms at tt and fast_hot were not run. The sign-off startup row covers all three corners.
- Nothing here runs on the extracted core or under mismatch.
