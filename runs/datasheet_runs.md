# Datasheet runs

Curves and figures of the datasheet on the schematic of all seven leaves, transistors throughout, 100 pF on VREF, VDD fed through 1 ohm and RANGE through 1 kohm. Each run is one deck of benches/datasheet/ at one corner, with the models, temperature and supply of scripts/kit.py. The corners are tt (3.3 V, 27 C), slow_cold (ss, 2.7 V, -20 C, wcs passives and bipolars) and fast_hot (ff, 3.6 V, 85 C, bcs). The curve tables stay in build/datasheet/ and are drawn by `make datasheet-plots` (scripts/datasheet_plots.py).

Made by `make datasheet-runs` (scripts/datasheet_runs.py), 32 runs in 4.2 minutes, at most 2 at a time. One run is made again by `python3 scripts/datasheet_runs.py --only RUN`, with RUN from the tables' Run column. Operating-point decks settle the circuit by the transient of benches/settle_control.inc first and refuse an operating point away from the target. Transient decks start from a 10 us supply ramp, save only the nodes that they measure and hold the time step to 0.2 us at most. Settling times are to within 0.1 % of the value that VREF holds over the last 5 us before the next edge, counted from the start of the edge.

## Supply rejection

Deck benches/datasheet/psrr_sweep.sp. AC of VREF from 1 V on the supply, at the operating point, whose VREF is given last.

| Run | Corner | Range | 10 Hz (dB) | 100 Hz (dB) | 1 kHz (dB) | 10 kHz (dB) | 100 kHz (dB) | 1 MHz (dB) | Least (dB) | at | VREF (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| `psrr_sweep_tt_range_0` | tt | 1.024 V | 92.1 | 79.0 | 59.1 | 39.1 | 21.3 | 12.2 | 12.0 | 794 kHz | 1.0219 |
| `psrr_sweep_tt_range_1` | tt | 2.048 V | 86.0 | 73.1 | 53.3 | 33.4 | 19.9 | 12.1 | 12.0 | 891 kHz | 2.0438 |
| `psrr_sweep_slow_cold_range_0` | slow_cold | 1.024 V | 96.4 | 76.7 | 56.7 | 36.7 | 20.5 | 12.3 | 11.9 | 708 kHz | 1.0286 |
| `psrr_sweep_slow_cold_range_1` | slow_cold | 2.048 V | 90.6 | 70.9 | 50.9 | 31.0 | 19.9 | 12.0 | 11.8 | 794 kHz | 2.0571 |
| `psrr_sweep_fast_hot_range_0` | fast_hot | 1.024 V | 78.1 | 76.2 | 60.6 | 40.7 | 21.8 | 12.3 | 12.3 | 891 kHz | 1.0148 |
| `psrr_sweep_fast_hot_range_1` | fast_hot | 2.048 V | 72.2 | 70.4 | 54.9 | 35.0 | 19.6 | 12.4 | 12.4 | 1 MHz | 2.0296 |

## Output noise

Deck benches/datasheet/noise_density.sp. `.noise` of VREF, 20 points a decade, and its integral over each band.

| Run | Corner | Range | 0.1 Hz (nV/rtHz) | 1 Hz (nV/rtHz) | 10 Hz (nV/rtHz) | 100 Hz (nV/rtHz) | 1 kHz (nV/rtHz) | 10 kHz (nV/rtHz) | 100 kHz (nV/rtHz) | VREF (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| `noise_density_tt_range_0` | tt | 1.024 V | 13156 | 3613 | 1013 | 322 | 176 | 160 | 209 | 1.0219 |
| `noise_density_tt_range_1` | tt | 2.048 V | 26464 | 7283 | 2050 | 663 | 376 | 341 | 268 | 2.0438 |

| Run | 0.1 Hz to 10 Hz (uVrms) | 1 Hz to 1 kHz (uVrms) | 10 Hz to 100 kHz (uVrms) |
|---|---|---|---|
| `noise_density_tt_range_0` | 7.82 | 9.37 | 57.26 |
| `noise_density_tt_range_1` | 15.77 | 19.32 | 98.34 |

## Start-up

Deck benches/datasheet/startup_wave.sp. VREF from a 10 us supply ramp, RANGE following the supply. The settling time is counted from the start of the ramp.

| Run | Corner | Range | Settled VREF (V) | Highest VREF (V) | Time to 0.1 % (us) |
|---|---|---|---|---|---|
| `startup_wave_slow_cold_range_0` | slow_cold | 1.024 V | 1.0285 | 1.2345 | 36.9 |
| `startup_wave_slow_cold_range_1` | slow_cold | 2.048 V | 2.0571 | 2.1243 | 39.3 |

## RANGE switching

Deck benches/datasheet/range_switch.sp. RANGE rises at 150 us and falls at 300 us, each edge 10 ns at the source and through 1 kohm.

| Run | Corner | Edge | VREF before (V) | VREF after (V) | Overshoot past the value after (mV) | Time to 0.1 % (us) |
|---|---|---|---|---|---|---|
| `range_switch_tt` | tt | RANGE rises | 1.0219 | 2.0438 | 0.00 | 17.42 |
| `range_switch_tt` | tt | RANGE falls | 2.0438 | 1.0219 | 3.16 | 9.35 |
| `range_switch_slow_cold` | slow_cold | RANGE rises | 1.0285 | 2.0571 | 0.00 | 22.01 |
| `range_switch_slow_cold` | slow_cold | RANGE falls | 2.0571 | 1.0285 | 1.84 | 12.51 |
| `range_switch_fast_hot` | fast_hot | RANGE rises | 1.0148 | 2.0296 | 0.00 | 13.71 |
| `range_switch_fast_hot` | fast_hot | RANGE falls | 2.0296 | 1.0148 | 6.97 | 6.97 |

## Load steps

Deck benches/datasheet/load_step.sp. 0.5 mA sourced and then sunk, each edge 100 ns, 100 us apart. The shift is the settled value after the edge less the value before it. The run at tt on the 1.024 V range is repeated with the time step held to 10 ns (`load_step_tt_range_0_fine`) to show that the response does not depend on the simulator's step.

| Run | Corner | Range | Edge | Peak deviation (mV) | Shift (mV) | Time to 0.1 % (us) |
|---|---|---|---|---|---|---|
| `load_step_tt_range_0` | tt | 1.024 V | source on | -317.44 | -0.117 | 2.82 |
| `load_step_tt_range_0` | tt | 1.024 V | source off | +233.15 | +0.117 | 3.70 |
| `load_step_tt_range_0` | tt | 1.024 V | sink on | +375.97 | +0.385 | 5.00 |
| `load_step_tt_range_0` | tt | 1.024 V | sink off | -333.71 | -0.385 | 6.27 |
| `load_step_tt_range_1` | tt | 2.048 V | source on | -311.19 | -0.220 | 7.47 |
| `load_step_tt_range_1` | tt | 2.048 V | source off | +230.73 | +0.220 | 6.30 |
| `load_step_tt_range_1` | tt | 2.048 V | sink on | +376.38 | +0.765 | 11.73 |
| `load_step_tt_range_1` | tt | 2.048 V | sink off | -342.15 | -0.765 | 11.91 |
| `load_step_slow_cold_range_0` | slow_cold | 1.024 V | source on | -318.57 | -0.090 | 3.55 |
| `load_step_slow_cold_range_0` | slow_cold | 1.024 V | source off | +236.89 | +0.090 | 4.33 |
| `load_step_slow_cold_range_0` | slow_cold | 1.024 V | sink on | +377.94 | +0.331 | 6.88 |
| `load_step_slow_cold_range_0` | slow_cold | 1.024 V | sink off | -327.19 | -0.331 | 7.75 |
| `load_step_slow_cold_range_1` | slow_cold | 2.048 V | source on | -313.18 | -0.169 | 9.00 |
| `load_step_slow_cold_range_1` | slow_cold | 2.048 V | source off | +234.68 | +0.169 | 7.53 |
| `load_step_slow_cold_range_1` | slow_cold | 2.048 V | sink on | +376.75 | +0.659 | 14.52 |
| `load_step_slow_cold_range_1` | slow_cold | 2.048 V | sink off | -333.70 | -0.659 | 14.66 |
| `load_step_fast_hot_range_0` | fast_hot | 1.024 V | source on | -320.80 | -0.173 | 2.20 |
| `load_step_fast_hot_range_0` | fast_hot | 1.024 V | source off | +232.87 | +0.173 | 3.21 |
| `load_step_fast_hot_range_0` | fast_hot | 1.024 V | sink on | +381.02 | +0.469 | 3.47 |
| `load_step_fast_hot_range_0` | fast_hot | 1.024 V | sink off | -347.64 | -0.469 | 5.06 |
| `load_step_fast_hot_range_1` | fast_hot | 2.048 V | source on | -315.08 | -0.330 | 6.18 |
| `load_step_fast_hot_range_1` | fast_hot | 2.048 V | source off | +231.68 | +0.330 | 5.21 |
| `load_step_fast_hot_range_1` | fast_hot | 2.048 V | sink on | +383.89 | +0.931 | 9.42 |
| `load_step_fast_hot_range_1` | fast_hot | 2.048 V | sink off | -357.89 | -0.931 | 9.65 |
| `load_step_tt_range_0_fine` | tt | 1.024 V | source on | -318.24 | -0.117 | 2.89 |
| `load_step_tt_range_0_fine` | tt | 1.024 V | source off | +232.90 | +0.117 | 3.72 |
| `load_step_tt_range_0_fine` | tt | 1.024 V | sink on | +375.81 | +0.385 | 5.11 |
| `load_step_tt_range_0_fine` | tt | 1.024 V | sink off | -333.50 | -0.385 | 6.27 |

## Supply steps

Deck benches/datasheet/supply_step.sp. VDD steps from 3 V to 3.6 V in 1 us and back, 100 us apart, with RANGE driven from the supply. The corner's models and temperature apply, not its supply.

| Run | Corner | Range | Edge | Peak deviation (mV) | Shift (mV) | Time to 0.1 % (us) |
|---|---|---|---|---|---|---|
| `supply_step_tt_range_0` | tt | 1.024 V | VDD up | +58.184 | +0.019 | 8.29 |
| `supply_step_tt_range_0` | tt | 1.024 V | VDD down | -48.301 | -0.019 | 8.57 |
| `supply_step_tt_range_1` | tt | 2.048 V | VDD up | +64.531 | +0.039 | 8.83 |
| `supply_step_tt_range_1` | tt | 2.048 V | VDD down | -53.064 | -0.039 | 9.32 |
| `supply_step_slow_cold_range_0` | slow_cold | 1.024 V | VDD up | +73.408 | +0.017 | 8.97 |
| `supply_step_slow_cold_range_0` | slow_cold | 1.024 V | VDD down | -53.342 | -0.017 | 9.33 |
| `supply_step_slow_cold_range_1` | slow_cold | 2.048 V | VDD up | +78.973 | +0.035 | 10.97 |
| `supply_step_slow_cold_range_1` | slow_cold | 2.048 V | VDD down | -57.161 | -0.035 | 11.62 |
| `supply_step_fast_hot_range_0` | fast_hot | 1.024 V | VDD up | +47.606 | +0.022 | 7.62 |
| `supply_step_fast_hot_range_0` | fast_hot | 1.024 V | VDD down | -43.034 | -0.022 | 7.85 |
| `supply_step_fast_hot_range_1` | fast_hot | 2.048 V | VDD up | +54.659 | +0.043 | 7.01 |
| `supply_step_fast_hot_range_1` | fast_hot | 2.048 V | VDD down | -48.853 | -0.043 | 7.34 |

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
| `psrr_sweep_tt_range_0` | 15 | figures above |
| `psrr_sweep_tt_range_1` | 15 | figures above |
| `psrr_sweep_slow_cold_range_0` | 17 | figures above |
| `psrr_sweep_slow_cold_range_1` | 16 | figures above |
| `psrr_sweep_fast_hot_range_0` | 15 | figures above |
| `psrr_sweep_fast_hot_range_1` | 16 | figures above |
| `noise_density_tt_range_0` | 14 | figures above |
| `noise_density_tt_range_1` | 15 | figures above |
| `startup_wave_slow_cold_range_0` | 6 | figures above |
| `startup_wave_slow_cold_range_1` | 6 | figures above |
| `range_switch_tt` | 9 | figures above |
| `range_switch_slow_cold` | 10 | figures above |
| `range_switch_fast_hot` | 9 | figures above |
| `load_step_tt_range_0` | 10 | figures above |
| `load_step_tt_range_1` | 10 | figures above |
| `load_step_slow_cold_range_0` | 11 | figures above |
| `load_step_slow_cold_range_1` | 11 | figures above |
| `load_step_fast_hot_range_0` | 10 | figures above |
| `load_step_fast_hot_range_1` | 10 | figures above |
| `load_step_tt_range_0_fine` | 138 | figures above |
| `supply_step_tt_range_0` | 7 | figures above |
| `supply_step_tt_range_1` | 7 | figures above |
| `supply_step_slow_cold_range_0` | 8 | figures above |
| `supply_step_slow_cold_range_1` | 8 | figures above |
| `supply_step_fast_hot_range_0` | 8 | figures above |
| `supply_step_fast_hot_range_1` | 7 | figures above |
| `idd_blocks_tt_range_0` | 14 | figures above |
| `idd_blocks_tt_range_1` | 15 | figures above |
| `idd_blocks_slow_cold_range_0` | 15 | figures above |
| `idd_blocks_slow_cold_range_1` | 15 | figures above |
| `idd_blocks_fast_hot_range_0` | 15 | figures above |
| `idd_blocks_fast_hot_range_1` | 14 | figures above |

## Failed and not run

- Output noise density at slow_cold and fast_hot was not run. The sign-off noise rows cover those corners from 1 Hz to 1 kHz.
- Start-up waveforms at tt and fast_hot were not run. The sign-off startup row covers all three corners.
- Nothing here runs on the extracted core or under mismatch.
