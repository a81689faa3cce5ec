# Datasheet runs

Curves and figures of the datasheet on the schematic of all seven leaves, transistors throughout, 100 pF on VREF, VDD fed through 1 ohm and RANGE through 1 kohm. Each run is one deck of benches/datasheet/ at one corner, with the models, temperature and supply of scripts/kit.py. The corners are tt (3.3 V, 27 C), slow_cold (ss, 2.7 V, -20 C, wcs passives and bipolars) and fast_hot (ff, 3.6 V, 85 C, bcs). The curve tables stay in build/datasheet/ and are drawn by `make datasheet-plots` (scripts/datasheet_plots.py).

Made by `make datasheet-runs` (scripts/datasheet_runs.py), 47 runs in 14.6 minutes, at most 2 at a time. One run is made again by `python3 scripts/datasheet_runs.py --only RUN`, with RUN from the tables' Run column. Operating-point decks settle the circuit by the transient of benches/settle_control.inc first and refuse an operating point away from the target. Transient decks start from a 10 us supply ramp, save only the nodes that they measure and hold the time step to 0.2 us at most. Settling times are to within 0.1 % of the value that VREF holds over the last 5 us before the next edge, counted from the start of the edge.

## Supply rejection

Deck benches/datasheet/psrr_sweep.sp. AC of VREF from 1 V on the supply, at the operating point, whose VREF is given last.

| Run | Corner | Range | 10 Hz (dB) | 100 Hz (dB) | 1 kHz (dB) | 10 kHz (dB) | 100 kHz (dB) | 1 MHz (dB) | Least (dB) | at | VREF (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| `psrr_sweep_tt_range_0` | tt | 1.024 V | 91.6 | 78.9 | 59.1 | 39.1 | 21.3 | 12.2 | 12.0 | 794 kHz | 1.0221 |
| `psrr_sweep_tt_range_1` | tt | 2.048 V | 85.6 | 73.1 | 53.3 | 33.4 | 19.8 | 12.1 | 12.0 | 891 kHz | 2.0441 |
| `psrr_sweep_slow_cold_range_0` | slow_cold | 1.024 V | 96.4 | 76.7 | 56.7 | 36.7 | 20.5 | 12.3 | 11.8 | 708 kHz | 1.0281 |
| `psrr_sweep_slow_cold_range_1` | slow_cold | 2.048 V | 90.6 | 70.8 | 50.8 | 31.0 | 19.9 | 12.0 | 11.8 | 794 kHz | 2.0563 |
| `psrr_sweep_fast_hot_range_0` | fast_hot | 1.024 V | 77.7 | 76.0 | 60.6 | 40.7 | 21.8 | 12.3 | 12.3 | 891 kHz | 1.0157 |
| `psrr_sweep_fast_hot_range_1` | fast_hot | 2.048 V | 71.8 | 70.1 | 54.8 | 35.0 | 19.6 | 12.4 | 12.4 | 1 MHz | 2.0314 |

## Output noise

Deck benches/datasheet/noise_density.sp. `.noise` of VREF, 20 points a decade, and its integral over each band.

| Run | Corner | Range | 0.1 Hz (nV/rtHz) | 1 Hz (nV/rtHz) | 10 Hz (nV/rtHz) | 100 Hz (nV/rtHz) | 1 kHz (nV/rtHz) | 10 kHz (nV/rtHz) | 100 kHz (nV/rtHz) | VREF (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| `noise_density_tt_range_0` | tt | 1.024 V | 13230 | 3634 | 1019 | 324 | 177 | 161 | 210 | 1.0221 |
| `noise_density_tt_range_1` | tt | 2.048 V | 26613 | 7325 | 2062 | 666 | 377 | 342 | 269 | 2.0441 |

| Run | 0.1 Hz to 10 Hz (uVrms) | 1 Hz to 1 kHz (uVrms) | 10 Hz to 100 kHz (uVrms) |
|---|---|---|---|
| `noise_density_tt_range_0` | 7.87 | 9.42 | 57.53 |
| `noise_density_tt_range_1` | 15.86 | 19.41 | 98.76 |

## Start-up

Deck benches/datasheet/startup_wave.sp. VREF from a 10 us supply ramp, RANGE following the supply. The settling time is counted from the start of the ramp.

| Run | Corner | Range | Settled VREF (V) | Highest VREF (V) | Time to 0.1 % (us) |
|---|---|---|---|---|---|
| `startup_wave_slow_cold_range_0` | slow_cold | 1.024 V | 1.0281 | 1.2384 | 37.1 |
| `startup_wave_slow_cold_range_1` | slow_cold | 2.048 V | 2.0563 | 2.1284 | 39.7 |

## RANGE switching

Deck benches/datasheet/range_switch.sp. RANGE rises at 150 us and falls at 300 us, each edge 10 ns at the source and through 1 kohm.

| Run | Corner | Edge | VREF before (V) | VREF after (V) | Overshoot past the value after (mV) | Time to 0.1 % (us) |
|---|---|---|---|---|---|---|
| `range_switch_tt` | tt | RANGE rises | 1.0221 | 2.0441 | 0.00 | 17.52 |
| `range_switch_tt` | tt | RANGE falls | 2.0441 | 1.0221 | 3.17 | 9.54 |
| `range_switch_slow_cold` | slow_cold | RANGE rises | 1.0281 | 2.0563 | 0.00 | 22.16 |
| `range_switch_slow_cold` | slow_cold | RANGE falls | 2.0563 | 1.0281 | 1.82 | 12.75 |
| `range_switch_fast_hot` | fast_hot | RANGE rises | 1.0157 | 2.0314 | -0.00 | 13.80 |
| `range_switch_fast_hot` | fast_hot | RANGE falls | 2.0314 | 1.0157 | 7.04 | 7.16 |

## Load steps

Deck benches/datasheet/load_step.sp. 0.5 mA sourced and then sunk, each edge 100 ns, 100 us apart. The shift is the settled value after the edge less the value before it. The run at tt on the 1.024 V range is repeated with the time step held to 10 ns (`load_step_tt_range_0_fine`) to show that the response does not depend on the simulator's step.

| Run | Corner | Range | Edge | Peak deviation (mV) | Shift (mV) | Time to 0.1 % (us) |
|---|---|---|---|---|---|---|
| `load_step_tt_range_0` | tt | 1.024 V | source on | -317.26 | -0.117 | 2.81 |
| `load_step_tt_range_0` | tt | 1.024 V | source off | +232.41 | +0.117 | 3.69 |
| `load_step_tt_range_0` | tt | 1.024 V | sink on | +375.74 | +0.385 | 4.98 |
| `load_step_tt_range_0` | tt | 1.024 V | sink off | -333.63 | -0.385 | 6.25 |
| `load_step_tt_range_1` | tt | 2.048 V | source on | -311.02 | -0.220 | 7.46 |
| `load_step_tt_range_1` | tt | 2.048 V | source off | +230.57 | +0.220 | 6.30 |
| `load_step_tt_range_1` | tt | 2.048 V | sink on | +376.18 | +0.765 | 11.71 |
| `load_step_tt_range_1` | tt | 2.048 V | sink off | -342.02 | -0.765 | 11.89 |
| `load_step_slow_cold_range_0` | slow_cold | 1.024 V | source on | -318.19 | -0.090 | 3.55 |
| `load_step_slow_cold_range_0` | slow_cold | 1.024 V | source off | +236.87 | +0.090 | 4.33 |
| `load_step_slow_cold_range_0` | slow_cold | 1.024 V | sink on | +377.97 | +0.331 | 6.88 |
| `load_step_slow_cold_range_0` | slow_cold | 1.024 V | sink off | -327.21 | -0.331 | 7.74 |
| `load_step_slow_cold_range_1` | slow_cold | 2.048 V | source on | -312.83 | -0.169 | 9.00 |
| `load_step_slow_cold_range_1` | slow_cold | 2.048 V | source off | +234.75 | +0.169 | 7.54 |
| `load_step_slow_cold_range_1` | slow_cold | 2.048 V | sink on | +376.77 | +0.659 | 14.53 |
| `load_step_slow_cold_range_1` | slow_cold | 2.048 V | sink off | -333.70 | -0.659 | 14.67 |
| `load_step_fast_hot_range_0` | fast_hot | 1.024 V | source on | -319.98 | -0.173 | 2.19 |
| `load_step_fast_hot_range_0` | fast_hot | 1.024 V | source off | +232.68 | +0.173 | 3.21 |
| `load_step_fast_hot_range_0` | fast_hot | 1.024 V | sink on | +380.59 | +0.469 | 3.45 |
| `load_step_fast_hot_range_0` | fast_hot | 1.024 V | sink off | -347.30 | -0.469 | 5.04 |
| `load_step_fast_hot_range_1` | fast_hot | 2.048 V | source on | -314.68 | -0.330 | 6.17 |
| `load_step_fast_hot_range_1` | fast_hot | 2.048 V | source off | +231.45 | +0.330 | 5.20 |
| `load_step_fast_hot_range_1` | fast_hot | 2.048 V | sink on | +383.48 | +0.931 | 9.40 |
| `load_step_fast_hot_range_1` | fast_hot | 2.048 V | sink off | -357.63 | -0.931 | 9.63 |
| `load_step_tt_range_0_fine` | tt | 1.024 V | source on | -318.11 | -0.117 | 2.88 |
| `load_step_tt_range_0_fine` | tt | 1.024 V | source off | +232.77 | +0.117 | 3.72 |
| `load_step_tt_range_0_fine` | tt | 1.024 V | sink on | +375.61 | +0.385 | 5.10 |
| `load_step_tt_range_0_fine` | tt | 1.024 V | sink off | -333.37 | -0.385 | 6.25 |

## Supply steps

Deck benches/datasheet/supply_step.sp. VDD steps from 3 V to 3.6 V in 1 us and back, 100 us apart, with RANGE driven from the supply. The corner's models and temperature apply, not its supply.

| Run | Corner | Range | Edge | Peak deviation (mV) | Shift (mV) | Time to 0.1 % (us) |
|---|---|---|---|---|---|---|
| `supply_step_tt_range_0` | tt | 1.024 V | VDD up | +58.099 | +0.021 | 8.32 |
| `supply_step_tt_range_0` | tt | 1.024 V | VDD down | -48.205 | -0.021 | 8.60 |
| `supply_step_tt_range_1` | tt | 2.048 V | VDD up | +64.395 | +0.042 | 8.79 |
| `supply_step_tt_range_1` | tt | 2.048 V | VDD down | -52.969 | -0.042 | 9.29 |
| `supply_step_slow_cold_range_0` | slow_cold | 1.024 V | VDD up | +73.368 | +0.019 | 9.01 |
| `supply_step_slow_cold_range_0` | slow_cold | 1.024 V | VDD down | -53.264 | -0.019 | 9.37 |
| `supply_step_slow_cold_range_1` | slow_cold | 2.048 V | VDD up | +79.005 | +0.038 | 10.98 |
| `supply_step_slow_cold_range_1` | slow_cold | 2.048 V | VDD down | -57.149 | -0.038 | 11.64 |
| `supply_step_fast_hot_range_0` | fast_hot | 1.024 V | VDD up | +47.411 | +0.023 | 7.63 |
| `supply_step_fast_hot_range_0` | fast_hot | 1.024 V | VDD down | -42.775 | -0.023 | 7.86 |
| `supply_step_fast_hot_range_1` | fast_hot | 2.048 V | VDD up | +54.492 | +0.045 | 6.97 |
| `supply_step_fast_hot_range_1` | fast_hot | 2.048 V | VDD down | -48.716 | -0.045 | 7.29 |

## Supply current by block

Deck benches/datasheet/idd_blocks.sp. The leaves are wired as in circuits/caduceusref.spice, each leaf's VDD through its own 0 V source in the bench, at the operating point with no load. bgr_core and curv_rz have no VDD pin. The leaves add up to the supply current within 0.01 %.

| Run | Corner | Range | bgr_loads (uA) | bgr_amp (uA) | bgr_start (uA) | curv_bias (uA) | ref_buffer (uA) | VDD in all (uA) | VREF (V) |
|---|---|---|---|---|---|---|---|---|---|
| `idd_blocks_tt_range_0` | tt | 1.024 V | 31.335 | 34.095 | 0.037 | 5.041 | 41.983 | 112.492 | 1.0221 |
| `idd_blocks_tt_range_1` | tt | 2.048 V | 31.335 | 34.095 | 0.037 | 5.041 | 43.903 | 114.411 | 2.0441 |
| `idd_blocks_slow_cold_range_0` | slow_cold | 1.024 V | 25.003 | 23.080 | 0.023 | 4.480 | 30.149 | 82.736 | 1.0281 |
| `idd_blocks_slow_cold_range_1` | slow_cold | 2.048 V | 25.003 | 23.080 | 0.023 | 4.480 | 31.718 | 84.304 | 2.0563 |
| `idd_blocks_fast_hot_range_0` | fast_hot | 1.024 V | 40.023 | 42.860 | 0.051 | 5.745 | 57.894 | 146.574 | 1.0157 |
| `idd_blocks_fast_hot_range_1` | fast_hot | 2.048 V | 40.023 | 42.860 | 0.051 | 5.745 | 60.116 | 148.796 | 2.0314 |

The RANGE pin draws less than 1 pA in these runs.

## RANGE input

Deck benches/datasheet/range_input.sp. RANGE held low through start-up, then ramped through 1 kohm to VDD in 1 ms from 100 us, held, and ramped back from 1300 us. A threshold is the RANGE level at which the decoded range signal in ref_buffer (range_on) crosses half the supply. The added current is the largest supply current above that with RANGE held at the rail on the same side of the threshold, leaving out the 5 us before and the 50 us after each switch, in which the decoder's edges pass and the buffer charges the load capacitor to the new range. The largest supply current inside that window is given as the switching peak.

| Run | Corner | VDD (V) | Rising threshold (V) | Rising, of VDD | Falling threshold (V) | Falling, of VDD | Hysteresis (mV) | Largest added current (uA) | Supply current, RANGE low and high (uA) | Switching peak (uA) |
|---|---|---|---|---|---|---|---|---|---|---|
| `range_input_tt` | tt | 3.3 | 1.785 | 0.541 | 1.296 | 0.393 | 488 | 0.88 | 112.49 and 114.41 | 287 |
| `range_input_slow_cold` | slow_cold | 2.7 | 1.538 | 0.570 | 1.068 | 0.396 | 470 | 0.49 | 82.74 and 84.30 | 166 |
| `range_input_fast_hot` | fast_hot | 3.6 | 1.885 | 0.524 | 1.389 | 0.386 | 496 | 1.03 | 146.57 and 148.80 | 373 |

## Buffer phase margin against the load capacitor

Deck benches/datasheet/bufpm_cload.sp. Loop gain by a Tian probe between VREF and the buffer's inverting input, as in the bufpm bench, no load. The operating point is solved with 100 pF, and each capacitor is set by alter before its two ac runs. The margin is taken where the loop gain first falls through 0 dB. In the runs with a series resistor the capacitor sits behind it, and VREF, where the loop is closed, stays on the buffer's side. The last column is the capacitance above which the margin falls below 45 deg.

| Run | Corner | Range | Series resistor | 10pF (deg) | 22pF (deg) | 47pF (deg) | 100pF (deg) | 220pF (deg) | 470pF (deg) | 1nF (deg) | 2.2nF (deg) | 4.7nF (deg) | 10nF (deg) | Below 45 deg above |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| `bufpm_cload_tt_range_0` | tt | 1.024 V | none | 73.3 | 72.4 | 70.6 | 66.9 | 59.2 | 47.4 | 34.4 | 23.5 | 16.1 | 11.0 | 539 pF |
| `bufpm_cload_tt_range_1` | tt | 2.048 V | none | 85.1 | 84.6 | 83.7 | 81.7 | 77.4 | 69.3 | 56.8 | 42.3 | 30.6 | 21.8 | 1902 pF |
| `bufpm_cload_slow_cold_range_0` | slow_cold | 1.024 V | none | 74.0 | 73.1 | 71.3 | 67.5 | 59.7 | 47.9 | 35.0 | 24.0 | 16.4 | 11.3 | 556 pF |
| `bufpm_cload_slow_cold_range_1` | slow_cold | 2.048 V | none | 86.6 | 86.2 | 85.2 | 83.2 | 78.8 | 70.6 | 58.0 | 43.4 | 31.5 | 22.5 | 2022 pF |
| `bufpm_cload_fast_hot_range_0` | fast_hot | 1.024 V | none | 72.1 | 71.1 | 69.3 | 65.4 | 57.5 | 45.6 | 32.7 | 22.2 | 15.1 | 10.4 | 486 pF |
| `bufpm_cload_fast_hot_range_1` | fast_hot | 2.048 V | none | 83.0 | 82.6 | 81.6 | 79.6 | 75.1 | 66.8 | 54.2 | 40.0 | 28.8 | 20.5 | 1670 pF |
| `bufpm_cload_tt_range_0_riso_1k` | tt | 1.024 V | 1000 ohm | 73.3 | 72.4 | 70.7 | 67.2 | 61.4 | 56.2 | 55.3 | 60.3 | 68.4 | 75.1 | none up to 10nF |
| `bufpm_cload_tt_range_1_riso_1k` | tt | 2.048 V | 1000 ohm | 85.1 | 84.6 | 83.7 | 81.8 | 77.8 | 71.9 | 66.4 | 65.3 | 69.6 | 76.7 | none up to 10nF |
| `bufpm_cload_slow_cold_range_0_riso_1k` | slow_cold | 1.024 V | 1000 ohm | 74.0 | 73.1 | 71.3 | 67.8 | 61.7 | 55.5 | 53.4 | 57.2 | 65.3 | 73.4 | none up to 10nF |
| `bufpm_cload_slow_cold_range_1_riso_1k` | slow_cold | 2.048 V | 1000 ohm | 86.6 | 86.2 | 85.2 | 83.3 | 79.2 | 72.8 | 66.4 | 63.7 | 66.8 | 73.9 | none up to 10nF |
| `bufpm_cload_fast_hot_range_0_riso_1k` | fast_hot | 1.024 V | 1000 ohm | 72.1 | 71.2 | 69.4 | 65.9 | 60.3 | 56.0 | 56.5 | 62.5 | 70.2 | 75.7 | none up to 10nF |
| `bufpm_cload_fast_hot_range_1_riso_1k` | fast_hot | 2.048 V | 1000 ohm | 83.0 | 82.6 | 81.6 | 79.6 | 75.7 | 70.0 | 65.6 | 66.0 | 71.3 | 78.0 | none up to 10nF |

## Run times

| Run | Wall time (s) | Result |
|---|---|---|
| `psrr_sweep_tt_range_0` | 19 | figures above |
| `psrr_sweep_tt_range_1` | 20 | figures above |
| `psrr_sweep_slow_cold_range_0` | 18 | figures above |
| `psrr_sweep_slow_cold_range_1` | 19 | figures above |
| `psrr_sweep_fast_hot_range_0` | 17 | figures above |
| `psrr_sweep_fast_hot_range_1` | 17 | figures above |
| `noise_density_tt_range_0` | 16 | figures above |
| `noise_density_tt_range_1` | 17 | figures above |
| `startup_wave_slow_cold_range_0` | 7 | figures above |
| `startup_wave_slow_cold_range_1` | 7 | figures above |
| `range_switch_tt` | 12 | figures above |
| `range_switch_slow_cold` | 14 | figures above |
| `range_switch_fast_hot` | 12 | figures above |
| `load_step_tt_range_0` | 13 | figures above |
| `load_step_tt_range_1` | 13 | figures above |
| `load_step_slow_cold_range_0` | 17 | figures above |
| `load_step_slow_cold_range_1` | 16 | figures above |
| `load_step_fast_hot_range_0` | 14 | figures above |
| `load_step_fast_hot_range_1` | 14 | figures above |
| `load_step_tt_range_0_fine` | 252 | figures above |
| `supply_step_tt_range_0` | 13 | figures above |
| `supply_step_tt_range_1` | 12 | figures above |
| `supply_step_slow_cold_range_0` | 15 | figures above |
| `supply_step_slow_cold_range_1` | 12 | figures above |
| `supply_step_fast_hot_range_0` | 10 | figures above |
| `supply_step_fast_hot_range_1` | 9 | figures above |
| `idd_blocks_tt_range_0` | 17 | figures above |
| `idd_blocks_tt_range_1` | 31 | figures above |
| `idd_blocks_slow_cold_range_0` | 46 | figures above |
| `idd_blocks_slow_cold_range_1` | 38 | figures above |
| `idd_blocks_fast_hot_range_0` | 36 | figures above |
| `idd_blocks_fast_hot_range_1` | 35 | figures above |
| `range_input_tt` | 92 | figures above |
| `range_input_slow_cold` | 96 | figures above |
| `range_input_fast_hot` | 77 | figures above |
| `bufpm_cload_tt_range_0` | 49 | figures above |
| `bufpm_cload_tt_range_1` | 54 | figures above |
| `bufpm_cload_slow_cold_range_0` | 52 | figures above |
| `bufpm_cload_slow_cold_range_1` | 54 | figures above |
| `bufpm_cload_fast_hot_range_0` | 56 | figures above |
| `bufpm_cload_fast_hot_range_1` | 62 | figures above |
| `bufpm_cload_tt_range_0_riso_1k` | 56 | figures above |
| `bufpm_cload_tt_range_1_riso_1k` | 58 | figures above |
| `bufpm_cload_slow_cold_range_0_riso_1k` | 49 | figures above |
| `bufpm_cload_slow_cold_range_1_riso_1k` | 54 | figures above |
| `bufpm_cload_fast_hot_range_0_riso_1k` | 42 | figures above |
| `bufpm_cload_fast_hot_range_1_riso_1k` | 51 | figures above |

## Failed and not run

- Output noise density at slow_cold and fast_hot was not run. The sign-off noise rows cover those corners from 1 Hz to 1 kHz.
- Start-up waveforms at tt and fast_hot were not run. The sign-off startup row covers all three corners.
- The phase margin against the load capacitor was run with no load current, and with no series resistor or 1 kohm only. The sign-off buffer_pm row covers 0.5 mA either way at 10 pF and 100 pF.
- Nothing here runs on the extracted core or under mismatch.
