# Model against the transistors

Made by `make model-runs` (scripts/model_run.py), which runs the model bench (`python3 -m caduceusref.model_bench`, the command of the model row) at the locked corners on the schematic core and on the core that `signoff extract signoff/bgr_core.toml bgr_core` writes from the drawn layout, with selft=0 put back on its npn13G2 lines. The sigma is the model's standard deviation of VREF at 27 C from the kit's mismatch parameters. Noise figures are the model's, from block .noise runs, 1 Hz to 1 kHz in uVrms and 0.1 Hz to 10 Hz in uVpp.

| core | corner | largest error, mV | model VREF at 27 C, V | model TC, ppm/C | transistor TC, ppm/C | sigma at 27 C, mV | noise, uVrms | noise 0.1 to 10 Hz, uVpp | noise at 2.048 V, uVrms | noise 0.1 to 10 Hz at 2.048 V, uVpp |
|---|---|---|---|---|---|---|---|---|---|---|
| schematic | tt | 0.0260 | 1.021907 | 7.41 | 7.40 | 4.51 | 9.37 | 51.6 | 19.32 | 104.1 |
| schematic | slow_cold | 0.0205 | 1.029935 | 28.20 | 28.23 | 4.53 | 8.62 | 46.6 | 17.83 | 94.1 |
| schematic | fast_hot | 0.0279 | 1.016653 | 29.68 | 29.69 | 4.50 | 10.27 | 57.7 | 21.09 | 116.2 |
| extracted | tt | 0.0260 | 1.021907 | 7.41 | 7.40 | 4.51 | 9.37 | 51.6 | 19.32 | 104.1 |
| extracted | slow_cold | 0.0205 | 1.029935 | 28.20 | 28.23 | 4.53 | 8.62 | 46.6 | 17.83 | 94.1 |
| extracted | fast_hot | 0.0278 | 1.016653 | 29.68 | 29.69 | 4.50 | 10.27 | 57.7 | 21.09 | 116.2 |

The model row allows 1 mV. Every run above meets it.

## Terms at 25 C, extracted core, tt

The model's terms of VBG = VBE1 + PTAT term + curvature term, and what follows it, at the grid point nearest 27 C (model_terms.txt of the run).

| Term | Value |
|---|---|
| temp_c | 25 |
| q1_current | 1.24348e-07 |
| q2_current | 1.24349e-07 |
| q3_current | 1.24394e-07 |
| vbe1 | 0.613388 |
| delta_vbe | 0.0546485 |
| ptat_v | 0.377511 |
| curvature_v | -1.88326e-05 |
| vbg | 0.99088 |
| base_current | 4.20913e-08 |
| vcore | 1.13559 |
| vtap | 1.02203 |
| iz | 7.97521e-06 |
| vref | 1.02192 |

## Mismatch budget at 27 C, extracted core, tt

Standard deviation of VREF on the 1.024 V range from the kit's mismatch parameters and the model's sensitivities (model_budget.md of the run).

| Block | Sigma of VREF (mV) | Share of variance |
|---|---|---|
| core bipolars | 4.402 | 95.2 % |
| core resistor ratios | 0.794 | 3.1 % |
| buffer input pair | 0.421 | 0.9 % |
| loads mirror | 0.384 | 0.7 % |
| curvature bias | 0.118 | 0.1 % |
| divider and tap ratios | 0.076 | 0.0 % |
| core amplifier | 0.000 | 0.0 % |
| buffer divider | 0.000 | 0.0 % |
| all | 4.511 | 100 % |

## With the planted fault r2_units_swapped

The same bench at tt on a copy of the project with tests/faults/r2_units_swapped.patch applied and the core remade:

| | model VREF at 27 C, V | model TC, ppm/C | transistor TC, ppm/C | largest error, mV |
|---|---|---|---|---|
| clean | 1.021907 | 7.41 | 7.40 | 0.0260 |
| fault | 0.977167 | 182.67 | 182.72 | 0.0258 |
