# Model against the transistors

Made by `make model-runs` (scripts/model_run.py), which runs the model bench (`python3 -m caduceusref.model_bench`, the command of the model row) at the locked corners on the schematic core and on the core that `signoff extract signoff/bgr_core.toml bgr_core` writes from the drawn layout, with selft=0 put back on its npn13G2 lines. The sigma is the model's standard deviation of VREF at 27 C from the kit's mismatch parameters.

| core | corner | largest error, mV | model VREF at 27 C, V | model TC, ppm/C | transistor TC, ppm/C | sigma at 27 C, mV |
|---|---|---|---|---|---|---|
| schematic | tt | 0.0262 | 1.021908 | 7.41 | 7.40 | 4.54 |
| schematic | slow_cold | 0.0207 | 1.029935 | 28.20 | 28.23 | 4.56 |
| schematic | fast_hot | 0.0280 | 1.016653 | 29.68 | 29.69 | 4.53 |
| extracted | tt | 0.0262 | 1.021908 | 7.41 | 7.40 | 4.54 |
| extracted | slow_cold | 0.0207 | 1.029935 | 28.20 | 28.23 | 4.56 |
| extracted | fast_hot | 0.0280 | 1.016653 | 29.68 | 29.69 | 4.53 |

The model row allows 1 mV. Every run above meets it.

## Noise, model and transistors

The model's noise is composed from block .noise runs: each block alone at the whole circuit's operating point, its density carried to VREF by the model's sensitivities at the corner's temperature and summed in power (caduceusref/noise_model.py). The transistors' noise is the .noise of the whole circuit at VREF in the same run. Both are integrated from 1 Hz to 1 kHz in uVrms, and from 0.1 Hz to 10 Hz in uVpp as 6.6 times the rms, with 100 pF on VREF.

| core | corner | range | model, uVrms | transistors, uVrms | model less transistors | model, uVpp | transistors, uVpp |
|---|---|---|---|---|---|---|---|
| schematic | tt | 1.024 V | 9.375 | 9.375 | +0.001 % | 51.6 | 51.6 |
| schematic | tt | 2.048 V | 19.323 | 19.323 | +0.002 % | 104.1 | 104.1 |
| schematic | slow_cold | 1.024 V | 8.620 | 8.620 | -0.003 % | 46.6 | 46.6 |
| schematic | slow_cold | 2.048 V | 17.830 | 17.830 | -0.001 % | 94.1 | 94.1 |
| schematic | fast_hot | 1.024 V | 10.269 | 10.269 | +0.006 % | 57.7 | 57.7 |
| schematic | fast_hot | 2.048 V | 21.094 | 21.093 | +0.006 % | 116.2 | 116.2 |
| extracted | tt | 1.024 V | 9.375 | 9.375 | +0.001 % | 51.6 | 51.6 |
| extracted | tt | 2.048 V | 19.323 | 19.323 | +0.002 % | 104.1 | 104.1 |
| extracted | slow_cold | 1.024 V | 8.620 | 8.620 | -0.003 % | 46.6 | 46.6 |
| extracted | slow_cold | 2.048 V | 17.830 | 17.830 | -0.001 % | 94.1 | 94.1 |
| extracted | fast_hot | 1.024 V | 10.269 | 10.269 | +0.006 % | 57.7 | 57.7 |
| extracted | fast_hot | 2.048 V | 21.094 | 21.093 | +0.006 % | 116.2 | 116.2 |

Up to 1 kHz the composed density and the transistors' differ by at most 0.01 % at any frequency of the sweep (extracted core, tt, both ranges). The blocks hold the same devices at the same operating point, and each transfer is the model's static derivative, which the circuit's loops follow while they have gain. What the blocks leave out (the start-up circuit, the bias lines VBP and VGPC where they reach other blocks, and the loads' clamp replica into VCORE) is below 0.01 % of the power in the noise bench's per-device shares at tt. Above 1 kHz the core loop and the buffer run out of gain and the static transfers no longer hold, so at 100 kHz the model reads -20 % on the 1.024 V range and +22 % on the 2.048 V range against the transistors.

### Noise by block, extracted core, tt

Each block's transfer to VREF from the model, its rms at VREF from 1 Hz to 1 kHz and its share of the composed power (model_noise_blocks.md of the run).

| Block | Quantity | 1.024 V: V at VREF per unit | uVrms | share | 2.048 V: V at VREF per unit | uVrms | share |
|---|---|---|---|---|---|---|---|
| core bipolars and resistors | VCORE, V | 0.8653 | 4.190 | 20.0 % | 1.731 | 8.380 | 18.8 % |
| tap | VTAP, V | 0.9615 | 1.316 | 2.0 % | 1.923 | 2.632 | 1.9 % |
| PMOS mirror | IC2/IC1, relative | -0.4688 | 6.158 | 43.2 % | -0.9376 | 12.317 | 40.6 % |
| core amplifier, referred to D2 | D2, V | -1.275e-06 | 0.000 | 0.0 % | -2.55e-06 | 0.000 | 0.0 % |
| core amplifier, current into D2 | IC2/IC1, relative | -0.4688 | 0.069 | 0.0 % | -0.9376 | 0.138 | 0.0 % |
| curvature bias | I_Z, relative | -0.03939 | 1.439 | 2.4 % | -0.07878 | 2.878 | 2.2 % |
| buffer | VREF, V | 1 | 5.346 | 32.5 % | 1 | 11.669 | 36.5 % |
| model, composed | |  | 9.375 | 100 % |  | 19.323 | 100 % |
| transistors, .noise of the whole circuit | |  | 9.375 | |  | 19.323 | |

### Noise by block, extracted core, slow_cold

Each block's transfer to VREF from the model, its rms at VREF from 1 Hz to 1 kHz and its share of the composed power (model_noise_blocks.md of the run).

| Block | Quantity | 1.024 V: V at VREF per unit | uVrms | share | 2.048 V: V at VREF per unit | uVrms | share |
|---|---|---|---|---|---|---|---|
| core bipolars and resistors | VCORE, V | 0.8693 | 4.001 | 21.6 % | 1.739 | 8.002 | 20.1 % |
| tap | VTAP, V | 0.9659 | 1.269 | 2.2 % | 1.932 | 2.538 | 2.0 % |
| PMOS mirror | IC2/IC1, relative | -0.396 | 5.608 | 42.3 % | -0.792 | 11.216 | 39.6 % |
| core amplifier, referred to D2 | D2, V | -2.506e-06 | 0.000 | 0.0 % | -5.011e-06 | 0.000 | 0.0 % |
| core amplifier, current into D2 | IC2/IC1, relative | -0.396 | 0.077 | 0.0 % | -0.792 | 0.154 | 0.0 % |
| curvature bias | I_Z, relative | -0.03505 | 1.255 | 2.1 % | -0.07011 | 2.510 | 2.0 % |
| buffer | VREF, V | 1 | 4.861 | 31.8 % | 1 | 10.734 | 36.3 % |
| model, composed | |  | 8.620 | 100 % |  | 17.830 | 100 % |
| transistors, .noise of the whole circuit | |  | 8.620 | |  | 17.830 | |

### Noise by block, extracted core, fast_hot

Each block's transfer to VREF from the model, its rms at VREF from 1 Hz to 1 kHz and its share of the composed power (model_noise_blocks.md of the run).

| Block | Quantity | 1.024 V: V at VREF per unit | uVrms | share | 2.048 V: V at VREF per unit | uVrms | share |
|---|---|---|---|---|---|---|---|
| core bipolars and resistors | VCORE, V | 0.8611 | 4.406 | 18.4 % | 1.722 | 8.811 | 17.5 % |
| tap | VTAP, V | 0.9567 | 1.364 | 1.8 % | 1.913 | 2.728 | 1.7 % |
| PMOS mirror | IC2/IC1, relative | -0.5592 | 6.822 | 44.1 % | -1.118 | 13.644 | 41.8 % |
| core amplifier, referred to D2 | D2, V | -1.397e-06 | 0.000 | 0.0 % | -2.794e-06 | 0.000 | 0.0 % |
| core amplifier, current into D2 | IC2/IC1, relative | -0.5592 | 0.061 | 0.0 % | -1.118 | 0.121 | 0.0 % |
| curvature bias | I_Z, relative | -0.0439 | 1.646 | 2.6 % | -0.08781 | 3.292 | 2.4 % |
| buffer | VREF, V | 1 | 5.909 | 33.1 % | 1 | 12.758 | 36.6 % |
| model, composed | |  | 10.269 | 100 % |  | 21.094 | 100 % |
| transistors, .noise of the whole circuit | |  | 10.269 | |  | 21.092 | |

## Terms at 27 C, extracted core, tt

The model's terms of VBG = VBE1 + PTAT term + curvature term, and what follows it, at 27 C (model_terms.txt of the run).

| Term | Value |
|---|---|
| temp_c | 27 |
| q1_current | 1.25211e-07 |
| q2_current | 1.25211e-07 |
| q3_current | 1.24544e-07 |
| vbe1 | 0.610374 |
| delta_vbe | 0.0550335 |
| ptat_v | 0.38017 |
| curvature_v | 0.000275522 |
| vbg | 0.990819 |
| base_current | 4.28122e-08 |
| vcore | 1.13558 |
| vtap | 1.02202 |
| iz | 7.97253e-06 |
| vref | 1.02191 |

## Mismatch budget at 27 C, extracted core, tt

Standard deviation of VREF on the 1.024 V range from the kit's mismatch parameters and the model's sensitivities (model_budget.md of the run).

| Block | Sigma of VREF (mV) | Share of variance |
|---|---|---|
| core bipolars | 4.431 | 95.2 % |
| core resistor ratios | 0.799 | 3.1 % |
| buffer input pair | 0.421 | 0.9 % |
| loads mirror | 0.386 | 0.7 % |
| curvature bias | 0.118 | 0.1 % |
| divider and tap ratios | 0.076 | 0.0 % |
| core amplifier | 0.000 | 0.0 % |
| buffer divider | 0.000 | 0.0 % |
| all | 4.541 | 100 % |

## With the planted fault r2_units_swapped

The same bench at tt on a copy of the project with tests/faults/r2_units_swapped.patch applied and the core remade:

| | model VREF at 27 C, V | model TC, ppm/C | transistor TC, ppm/C | largest error, mV |
|---|---|---|---|---|
| clean | 1.021908 | 7.41 | 7.40 | 0.0262 |
| fault | 0.977168 | 182.67 | 182.72 | 0.0259 |
