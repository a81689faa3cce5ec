# Model against the transistors

Made by `make model-runs` (scripts/model_run.py), which runs the model bench (`python3 -m caduceusref.model_bench`, the command of the model row) at the locked corners on the schematic core and on the drawn core extracted with capacitance and selft=0 put back on its npn13G2 lines, the netlist that `make extracted` writes and signoff/caduceusref.toml simulates. The sigma is the model's standard deviation of VREF at 27 C from the kit's mismatch parameters.

| core | corner | largest error, mV | model VREF at 27 C, V | model TC, ppm/C | transistor TC, ppm/C | sigma at 27 C, mV |
|---|---|---|---|---|---|---|
| schematic | tt | 0.0259 | 1.022084 | 2.25 | 2.24 | 4.58 |
| schematic | slow_cold | 0.0203 | 1.029750 | 32.51 | 32.54 | 4.60 |
| schematic | fast_hot | 0.0279 | 1.017241 | 23.69 | 23.70 | 4.57 |
| extracted | tt | 0.0259 | 1.022084 | 2.25 | 2.24 | 4.58 |
| extracted | slow_cold | 0.0203 | 1.029750 | 32.51 | 32.54 | 4.60 |
| extracted | fast_hot | 0.0279 | 1.017241 | 23.69 | 23.70 | 4.57 |

The model row allows 1 mV. Every run above meets it.

## Noise, model and transistors

The model's noise is composed from block .noise runs: each block alone at the whole circuit's operating point, its density carried to VREF by the model's sensitivities at the corner's temperature and summed in power (caduceusref/noise_model.py). The transistors' noise is the .noise of the whole circuit at VREF in the same run. Both are integrated from 1 Hz to 1 kHz in uVrms, and from 0.1 Hz to 10 Hz in uVpp as 6.6 times the rms, with 100 pF on VREF.

| core | corner | range | model, uVrms | transistors, uVrms | model less transistors | model, uVpp | transistors, uVpp |
|---|---|---|---|---|---|---|---|
| schematic | tt | 1.024 V | 9.412 | 9.424 | -0.133 % | 51.9 | 51.9 |
| schematic | tt | 2.048 V | 19.395 | 19.419 | -0.124 % | 104.7 | 104.7 |
| schematic | slow_cold | 1.024 V | 8.657 | 8.671 | -0.161 % | 46.9 | 46.9 |
| schematic | slow_cold | 2.048 V | 17.902 | 17.929 | -0.149 % | 94.6 | 94.7 |
| schematic | fast_hot | 1.024 V | 10.308 | 10.319 | -0.106 % | 58.0 | 58.0 |
| schematic | fast_hot | 2.048 V | 21.169 | 21.190 | -0.100 % | 116.8 | 116.8 |
| extracted | tt | 1.024 V | 9.412 | 9.424 | -0.133 % | 51.9 | 51.9 |
| extracted | tt | 2.048 V | 19.395 | 19.419 | -0.124 % | 104.7 | 104.7 |
| extracted | slow_cold | 1.024 V | 8.657 | 8.671 | -0.161 % | 46.9 | 46.9 |
| extracted | slow_cold | 2.048 V | 17.902 | 17.929 | -0.149 % | 94.6 | 94.7 |
| extracted | fast_hot | 1.024 V | 10.308 | 10.319 | -0.106 % | 58.0 | 58.0 |
| extracted | fast_hot | 2.048 V | 21.169 | 21.190 | -0.100 % | 116.8 | 116.8 |

Up to 1 kHz the composed density and the transistors' differ by at most 0.33 % at any frequency of the sweep (extracted core, tt, both ranges). The blocks hold the same devices at the same operating point, and each transfer is the model's static derivative, which the circuit's loops follow while they have gain. What the blocks leave out (the start-up circuit, the bias lines VBP and VGPC where they reach other blocks, and the loads' clamp replica into VCORE) is below 0.01 % of the power in the noise bench's per-device shares at tt. Above 1 kHz the core loop and the buffer run out of gain and the static transfers no longer hold, so at 100 kHz the model reads -21 % on the 1.024 V range and +21 % on the 2.048 V range against the transistors.

### Noise by block, extracted core, tt

Each block's transfer to VREF from the model, its rms at VREF from 1 Hz to 1 kHz and its share of the composed power (model_noise_blocks.md of the run).

| Block | Quantity | 1.024 V: V at VREF per unit | uVrms | share | 2.048 V: V at VREF per unit | uVrms | share |
|---|---|---|---|---|---|---|---|
| core bipolars and resistors | VCORE, V | 0.8632 | 4.198 | 19.9 % | 1.726 | 8.396 | 18.7 % |
| tap | VTAP, V | 0.9591 | 1.313 | 1.9 % | 1.918 | 2.625 | 1.8 % |
| PMOS mirror | IC2/IC1, relative | -0.4714 | 6.189 | 43.3 % | -0.9429 | 12.378 | 40.7 % |
| core amplifier, referred to D2 | D2, V | -1.282e-06 | 0.000 | 0.0 % | -2.565e-06 | 0.000 | 0.0 % |
| core amplifier, current into D2 | IC2/IC1, relative | -0.4714 | 0.069 | 0.0 % | -0.9429 | 0.138 | 0.0 % |
| curvature bias | I_Z, relative | -0.04183 | 1.528 | 2.6 % | -0.08367 | 3.056 | 2.5 % |
| buffer | VREF, V | 1 | 5.345 | 32.3 % | 1 | 11.668 | 36.2 % |
| model, composed | |  | 9.412 | 100 % |  | 19.395 | 100 % |
| transistors, .noise of the whole circuit | |  | 9.424 | |  | 19.419 | |

### Noise by block, extracted core, slow_cold

Each block's transfer to VREF from the model, its rms at VREF from 1 Hz to 1 kHz and its share of the composed power (model_noise_blocks.md of the run).

| Block | Quantity | 1.024 V: V at VREF per unit | uVrms | share | 2.048 V: V at VREF per unit | uVrms | share |
|---|---|---|---|---|---|---|---|
| core bipolars and resistors | VCORE, V | 0.8672 | 4.007 | 21.4 % | 1.734 | 8.013 | 20.0 % |
| tap | VTAP, V | 0.9636 | 1.266 | 2.1 % | 1.927 | 2.532 | 2.0 % |
| PMOS mirror | IC2/IC1, relative | -0.3984 | 5.643 | 42.5 % | -0.7969 | 11.286 | 39.8 % |
| core amplifier, referred to D2 | D2, V | -2.521e-06 | 0.000 | 0.0 % | -5.041e-06 | 0.000 | 0.0 % |
| core amplifier, current into D2 | IC2/IC1, relative | -0.3984 | 0.077 | 0.0 % | -0.7969 | 0.155 | 0.0 % |
| curvature bias | I_Z, relative | -0.03742 | 1.340 | 2.4 % | -0.07484 | 2.680 | 2.2 % |
| buffer | VREF, V | 1 | 4.861 | 31.5 % | 1 | 10.734 | 36.0 % |
| model, composed | |  | 8.657 | 100 % |  | 17.902 | 100 % |
| transistors, .noise of the whole circuit | |  | 8.671 | |  | 17.929 | |

### Noise by block, extracted core, fast_hot

Each block's transfer to VREF from the model, its rms at VREF from 1 Hz to 1 kHz and its share of the composed power (model_noise_blocks.md of the run).

| Block | Quantity | 1.024 V: V at VREF per unit | uVrms | share | 2.048 V: V at VREF per unit | uVrms | share |
|---|---|---|---|---|---|---|---|
| core bipolars and resistors | VCORE, V | 0.8589 | 4.419 | 18.4 % | 1.718 | 8.838 | 17.4 % |
| tap | VTAP, V | 0.9543 | 1.361 | 1.7 % | 1.909 | 2.722 | 1.7 % |
| PMOS mirror | IC2/IC1, relative | -0.5621 | 6.849 | 44.2 % | -1.124 | 13.698 | 41.9 % |
| core amplifier, referred to D2 | D2, V | -1.404e-06 | 0.000 | 0.0 % | -2.807e-06 | 0.000 | 0.0 % |
| core amplifier, current into D2 | IC2/IC1, relative | -0.5621 | 0.061 | 0.0 % | -1.124 | 0.121 | 0.0 % |
| curvature bias | I_Z, relative | -0.04637 | 1.738 | 2.8 % | -0.09274 | 3.477 | 2.7 % |
| buffer | VREF, V | 1 | 5.909 | 32.9 % | 1 | 12.759 | 36.3 % |
| model, composed | |  | 10.308 | 100 % |  | 21.169 | 100 % |
| transistors, .noise of the whole circuit | |  | 10.319 | |  | 21.190 | |

## Terms at 27 C, extracted core, tt

The model's terms of VBG = VBE1 + PTAT term + curvature term, and what follows it, at 27 C (model_terms.txt of the run).

| Term | Value |
|---|---|
| temp_c | 27 |
| q1_current | 1.25493e-07 |
| q2_current | 1.25493e-07 |
| q3_current | 1.24636e-07 |
| vbe1 | 0.610433 |
| delta_vbe | 0.0550335 |
| ptat_v | 0.38017 |
| curvature_v | 0.00038277 |
| vbg | 0.990986 |
| base_current | 4.28816e-08 |
| vcore | 1.13577 |
| vtap | 1.02219 |
| iz | 7.9739e-06 |
| vref | 1.02208 |

## Mismatch budget at 27 C, extracted core, tt

Standard deviation of VREF on the 1.024 V range from the kit's mismatch parameters and the model's sensitivities (model_budget.md of the run).

| Block | Sigma of VREF (mV) | Share of variance |
|---|---|---|
| core bipolars | 4.471 | 95.3 % |
| core resistor ratios | 0.794 | 3.0 % |
| buffer input pair | 0.421 | 0.8 % |
| loads mirror | 0.388 | 0.7 % |
| curvature bias | 0.125 | 0.1 % |
| divider and tap ratios | 0.075 | 0.0 % |
| core amplifier | 0.000 | 0.0 % |
| buffer divider | 0.000 | 0.0 % |
| all | 4.579 | 100 % |

## With the planted fault r2_half_miscounted

The same bench at tt on a copy of the project with tests/faults/r2_half_miscounted.patch applied and the core remade:

| | model VREF at 27 C, V | model TC, ppm/C | transistor TC, ppm/C | largest error, mV |
|---|---|---|---|---|
| clean | 1.022084 | 2.25 | 2.24 | 0.0259 |
| fault | 0.982412 | 157.15 | 157.20 | 0.0256 |
