# caduceusref

caduceusref is a buffered, curvature-corrected Brokaw bandgap reference on IHP SG13G2 for the ADC of a wearable EEG and ECG acquisition chip. It gives 1.024 V, or 2.048 V with the RANGE pin high, into 10 pF to 100 pF and up to 0.5 mA either way, from a 2.7 V to 3.6 V supply over -20 C to 85 C. Noise and drift come first, so the core runs at 16 uA with large PMOS loads, and a third npn13G2 cancels the bow of the base-emitter voltage.

Every circuit is a hand-written ngspice subcircuit on the kit's sg13_hv MOS, npn13G2, rppd and cap_cmim devices. The Brokaw array and its resistor strings are written by `scripts/gen_bgr_core.py`, and the core is drawn by `layout/bgr_core.py`, a klayout.db script on the kit's PCells. The model of VREF, which takes its parameters from block simulations at each corner, the box-method temperature coefficient, the noise integration, the device-stress measurement and the check of two kit rules on the drawn core are product code in the Python package `caduceusref` and in scripts/.

## Block diagram

```
 VDD ──┬───────────────┬───────────────────┬───────────────┬──────────────────┐
       │               │                   │               │                  │
   bgr_start       bgr_loads ──── d2 ──► bgr_amp        curv_bias         ref_buffer
   lifts vcas      PMOS mirror, vgp     folded cascode   OTA senses vtap   PMOS input,
   until the core  NMOS clamps on       on its own       at vsense, sinks  class-AB output,
   runs            c1 c2 c3, vcas,      resistor bias,   I_Z = 8 uA        gain 1 or 2 by
       │           vgpc, vbp            Miller cap on a  from e3           RANGE at its
       │               │                class-AB follower    │   curv_rz   inverting input
       │           bgr_core ◄──── vcore ──┘                  │   R_Z on    │
       │           Q1 64 x Nx1, Q2 64 x Nx8, Q3 64 x Nx1 ◄── e3  vsense    vtap ──► VREF
       │           R1, R2, RC, base divider vcore ► vbg, tap vcore ► vtap ───────┘
 VSS ──┴──────────────────────────────────────────────────────────────────────────────
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 2.7 V to 3.6 V |
| VSS | supply | ground and substrate |
| RANGE | input, CMOS levels on VDD | low gives 1.024 V, high gives 2.048 V |
| VREF | output | 1.024 V or 2.048 V into 10 pF to 100 pF and up to 0.5 mA either way |

## Results

The datasheet, doc/datasheet.rst, gives every figure with its minimum, typical and maximum over the corners, its source and its run, with the curves and the untrimmed error by block.

The figures below come from `signoff run signoff/caduceusref.toml` (runs/signoff_run.md) on the schematic of all seven leaves, transistors throughout, from `signoff run signoff/bgr_core.toml` (runs/signoff_bgr_core.md) on the drawn and extracted core, and from the model bench on the extracted core (runs/model_runs.md). The corners are tt (3.3 V, 27 C), slow_cold (ss, 2.7 V, -20 C, wcs passives and bipolars) and fast_hot (ff, 3.6 V, 85 C, bcs).

| Row | Limit | Worst | Where | Source and run |
|---|---|---|---|---|
| VREF error, typical, both ranges and loads | within ±0.5 % | -0.22 % | tt, 0.5 mA sourced, 1.024 V | schematic, runs/signoff_run.md |
| VREF error, every corner | within ±2 % | -0.91 % | fast_hot, 0.5 mA sourced, 2.048 V | schematic, runs/signoff_run.md |
| Temperature coefficient, box method, -20 C to 85 C | 40 ppm/C | 29.7 ppm/C | fast_hot | schematic, runs/signoff_run.md |
| Temperature coefficient on the extracted core | 40 ppm/C | 28.2 ppm/C at tt and slow_cold, no value at fast_hot | slow_cold | extracted core, runs/signoff_bgr_core.md; fast_hot listed as a tool item |
| Temperature coefficient on the extracted core, selft=0 put back | 40 ppm/C | 29.7 ppm/C | fast_hot | extracted core, runs/extracted_tc.md (stand-in) |
| Temperature coefficient at typical (stretch) | 15 ppm/C | 7.4 ppm/C | tt | schematic, runs/signoff_run.md |
| Standard deviation of VREF under mismatch | 6 mV | 4.28 mV | tt, 40 samples | schematic, runs/signoff_run.md |
| Standard deviation of VREF, model | 6 mV | 4.51 mV | tt, kit mismatch parameters | model, runs/model_runs.md |
| Output noise, 1 Hz to 1 kHz | 20 uVrms | 10.3 uVrms | fast_hot | schematic, runs/signoff_run.md |
| Output noise on the 2.048 V range (stretch) | 30 uVrms | 21.1 uVrms | fast_hot | schematic, runs/signoff_run.md |
| Output noise, 0.1 Hz to 10 Hz | none | 57.7 uVpp | fast_hot | model, runs/model_runs.md |
| Supply rejection at 1 kHz, both ranges | 45 dB | 50.9 dB | slow_cold, 2.048 V | schematic, runs/signoff_run.md |
| Start-up to 0.1 % after a 10 us ramp, and after a held core | 200 us | 39.3 us | slow_cold, 2.048 V | schematic, runs/signoff_run.md |
| Start-up at ss, 2.7 V, 85 C | 200 us | 30.8 us | 1.024 V | schematic, runs/signoff_run.md |
| Start-up circuit current once running | 100 nA | 51 nA | fast_hot | schematic, runs/signoff_run.md |
| Buffer phase margin, 10 pF and 100 pF, three loads | 45 deg | 65.4 deg | fast_hot, 100 pF, no load | schematic, runs/signoff_run.md |
| Output impedance over the load capacitor's (own row) | 1.5 | 1.04 | fast_hot, 100 pF, 0.5 mA sourced | schematic, runs/signoff_run.md |
| Core loop and curvature loop phase margin | 45 deg | 61.7 deg | slow_cold | schematic, runs/signoff_run.md |
| Core loop phase margin at ss, 2.7 V, 85 C | 45 deg | 64.0 deg | | schematic, runs/signoff_run.md |
| Supply current, typical | 130 uA | 114.3 uA | tt, 2.048 V | schematic, runs/signoff_run.md |
| Largest npn13G2 VCE at 3.6 V, hot and cold | 1.2 V | 0.84 V | slow_cold process, -20 C | schematic, runs/signoff_run.md |
| Model against the transistors, -20 C to 85 C | 1 mV | 0.028 mV | fast_hot | model on the schematic, runs/signoff_run.md |
| Model against the transistors, core extracted | 1 mV | 0.028 mV | fast_hot | model on the extracted core with selft=0 put back, runs/model_runs.md |

The verdict of signoff/caduceusref.toml is SIGNOFF PASS: every row is met, and both planted circuit faults (tests/faults/r2_units_swapped.patch, tests/faults/feedback_divider_length.patch) are caught by the vref_typical row. The verdict of signoff/bgr_core.toml is SIGNOFF OPEN, because the extracted core's run at fast_hot stops on the npn13G2 model's self-heating, since the extraction carries no `selft=0` (signoff/pending gives the reason and the stand-in). The core's DRC is clean, LVS matches and the planted layout fault is caught by LVS. Off the locked corners, runs/crossings.md holds every bench at the crossings of the specification's ranges, runs/tc_crossings.md the passives crossings, runs/startup_mismatch.md start-up under mismatch and runs/stress.md the device voltages at 3.6 V.

## Core layout

![bgr_core layout](doc/bgr_core_layout.png)

The picture is made by `make layout-picture` (layout/bgr_core.py). The core is 434 um by 237 um (103,010 um2): the npn13G2 array with its dummy ring at the right, the divider string at the left and the matched R1, R2 and RC string along the bottom. layout/README.md gives the arrangement.

## Set-up and use

The project needs the sign-off command `signoff`, which judges every row of the specification over the corners and mismatch and signs off the drawn core's DRC, LVS and extraction. Its last line is the verdict, and only SIGNOFF PASS is signed off. It also needs ngspice 45 and the IHP SG13G2 kit under `PDK_ROOT`, as installed on the design machines, and Python 3.11 or newer. The make targets install the package's own Python dependencies (numpy, scipy, pytest, klayout and matplotlib).

On a fresh machine two commands do all the set-up:

| Command | What it does |
|---|---|
| `make sim` | runs every bench of the whole reference at tt and prints the table of its rows |
| `make test` | runs the package's tests, draws the core and checks its kit rules, runs `signoff run` on each configuration in `signoff/`, runs the extracted-core stand-ins for tc and the model, then prints `signoff/pending` |

CI runs `.ci/run`, which calls `make test`.

Other targets:

| Command | Result |
|---|---|
| `make layout` | build/gds/bgr_core.gds from layout/bgr_core.py (never committed) |
| `make layout-picture` | the same, with doc/bgr_core_layout.png |
| `make kitrules` | the project's own measurement of the kit's LU.b tie distance and wide-metal spacing on the drawn core |
| `make core` | circuits/bgr_core.spice from scripts/gen_bgr_core.py |
| `make extracted-tc` | runs/extracted_tc.md, tc on the extracted core with selft=0 put back |
| `make rc-sweep` | runs/rc_sweep.md, R2 and RC over whole units at the three corners |
| `make tc-crossings` | runs/tc_crossings.md, the passives crossings for three centrings |
| `make crossings` | runs/crossings.md, every bench at the crossings of the specification's ranges, with the saturation margin |
| `make stress` | runs/stress.md, the largest device voltages at 3.6 V against the kit's ratings |
| `make startup-mismatch` | runs/startup_mismatch.md, start-up under 20 mismatch samples at slow_cold and at ss, 2.7 V, 85 C |
| `make model-extracted` | runs/model_extracted.md, the model bench on the extracted core with selft=0 put back, at the three corners |
| `make model-runs` | runs/model_runs.md, the model bench on the schematic and extracted cores, its terms and mismatch budget, and the planted fault r2_units_swapped |
| `make datasheet-runs` | runs/datasheet_runs.md, the datasheet's curves and transient figures on the transistors, with their tables in build/datasheet/ (never committed) |
| `make datasheet-plots` | the datasheet's figures in doc/, from build/datasheet/ and from the model bench's tables in `MODEL_RUNS` |

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one leaf a file (bgr_core, bgr_loads, bgr_amp, bgr_start, curv_bias, curv_rz, ref_buffer) and the top level caduceusref.spice |
| benches/ | one ngspice deck a measurement, run by `signoff`; benches/blocks/ holds block-level decks for design and benches/datasheet/ the decks of the datasheet's curves |
| layout/ | the core's layout script and its notes |
| caduceusref/ | the model of VREF (model.py) with its bench, block simulations, noise spectrum and mismatch budget, the temperature coefficient, the noise integration and the kit-rule check |
| signoff/ | the two configurations, the copies of the locked limits and the pending list |
| scripts/ | the core's netlist generator, the sweeps, the crossings, the stress bench, the model's runs outside sign-off, the datasheet's runs and figures and the writer of sign-off records, with a design-only configuration for the crossings |
| doc/ | the datasheet, design notes, the design review, the layout picture and the datasheet figures |
| runs/ | recorded sweeps, crossings and the last sign-off tables |
| tests/ | pytest tests, with inputs that the project writes in tests/cases/ and the planted circuit and layout faults in tests/faults/ |

## Open work

`signoff/pending` lists what is not met, each with its reason and the runs that show it: the extracted core's self-heating at fast_hot (two tool items, with their stand-ins) and the temperature coefficient at the passives crossings, which is out of reach without trim after three recorded attempts. `doc/design_review.rst` keeps the findings of the design reviews with the test or run that covers each, and `doc/design_notes.rst` the failures met on the way.
