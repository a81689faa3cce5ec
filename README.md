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
| RANGE | input, CMOS levels on VDD, into a Schmitt trigger | low gives 1.024 V, high gives 2.048 V |
| VREF | output | 1.024 V or 2.048 V into 10 pF to 100 pF and up to 0.5 mA either way |

## Results

The datasheet, doc/datasheet.rst, gives every figure with its minimum, typical and maximum over the corners, its source and its run, with the curves and the untrimmed error by block.

Every locked row is judged with the core drawn and extracted. `signoff run signoff/caduceusref.toml` (runs/signoff_run.md) simulates the whole reference with bgr_core extracted with capacitance only and the six other leaves as transistor schematics, and `signoff run signoff/bgr_core.toml` (runs/signoff_bgr_core.md) judges tc with the core extracted with resistance and capacitance, because the matched string and its emitter and return paths carry the core's precision currents. Both extractions come from `make extracted`, which puts back the `selft=0` that signoff's extraction drops. `make wiring` (runs/core_wiring.md) gives what the wiring adds to R1, R2 and RC, and the model runs are in runs/model_runs.md. The corners are tt (3.3 V, 27 C), slow_cold (ss, 2.7 V, -20 C, wcs passives and bipolars) and fast_hot (ff, 3.6 V, 85 C, bcs).

| Row | Limit | Worst | Where | Source and run |
|---|---|---|---|---|
| VREF error, typical, both ranges and loads | within ±0.5 % | -0.20 % | tt, 0.5 mA sourced, 1.024 V | core extracted (capacitance), runs/signoff_run.md |
| VREF error, every corner | within ±2 % | -0.83 % | fast_hot, 0.5 mA sourced, 2.048 V | core extracted (capacitance), runs/signoff_run.md |
| Temperature coefficient, box method, -20 C to 85 C | 40 ppm/C | 32.5 ppm/C | slow_cold | core extracted (capacitance), runs/signoff_run.md |
| Temperature coefficient with the core's wiring resistance | 40 ppm/C | 32.2 ppm/C | slow_cold | core extracted (resistance and capacitance), runs/signoff_bgr_core.md |
| Temperature coefficient at typical (stretch) | 15 ppm/C | 2.2 ppm/C (2.6 with the wiring's resistance) | tt | core extracted, runs/signoff_run.md and runs/signoff_bgr_core.md |
| Ratio error that the wiring makes in R2/R1 and R2/RC (own) | 0.05 % | +0.026 % | R2/R1 | core extracted (resistance), runs/core_wiring.md |
| Standard deviation of VREF under mismatch | 6 mV | 4.15 mV | tt, 40 samples | core extracted (capacitance), runs/signoff_run.md |
| Standard deviation of VREF, model | 6 mV | 4.58 mV | tt, kit mismatch parameters | model, runs/model_runs.md |
| Output noise, 1 Hz to 1 kHz | 20 uVrms | 10.3 uVrms | fast_hot | core extracted (capacitance), runs/signoff_run.md |
| Output noise on the 2.048 V range (stretch) | 30 uVrms | 21.2 uVrms | fast_hot | core extracted (capacitance), runs/signoff_run.md |
| Output noise, 0.1 Hz to 10 Hz | none | 58.0 uVpp | fast_hot | model composed from block .noise runs, runs/model_runs.md |
| Supply rejection at 1 kHz, both ranges | 45 dB | 50.8 dB | slow_cold, 2.048 V | core extracted (capacitance), runs/signoff_run.md |
| Start-up to 0.1 % after a 10 us ramp, and after a held core | 200 us | 39.9 us | slow_cold, 2.048 V | core extracted (capacitance), runs/signoff_run.md |
| Start-up at ss, 2.7 V, 85 C (own) | 200 us | 31.2 us | 1.024 V | core extracted (capacitance), runs/signoff_run.md |
| Start-up circuit current once running | 100 nA | 51 nA | fast_hot | core extracted (capacitance), runs/signoff_run.md |
| Buffer phase margin, 10 pF and 100 pF, three loads | 45 deg | 65.4 deg | fast_hot, 100 pF, no load | core extracted (capacitance), runs/signoff_run.md |
| Output impedance over the load capacitor's (own) | 1.5 | 1.04 | fast_hot, 100 pF, 0.5 mA sourced | core extracted (capacitance), runs/signoff_run.md |
| Core loop and curvature loop phase margin | 45 deg | 61.6 deg | slow_cold | core extracted (capacitance), runs/signoff_run.md |
| Core loop phase margin at ss, 2.7 V, 85 C (own) | 45 deg | 64.1 deg | | core extracted (capacitance), runs/signoff_run.md |
| Supply current, typical | 130 uA | 114.4 uA | tt, 2.048 V | core extracted (capacitance), runs/signoff_run.md |
| Supply current with RANGE held at VDD/2, typical (own) | 130 uA | 114.8 uA | tt | core extracted (capacitance), runs/signoff_run.md |
| VREF error with RANGE held at VDD/2 (own) | within ±0.5 % at tt, ±2 % elsewhere | -0.81 % (-0.19 % at tt) | fast_hot, 2.048 V | core extracted (capacitance), runs/signoff_run.md |
| Largest npn13G2 VCE at 3.6 V, hot and cold | 1.2 V | 0.84 V | slow_cold process, -20 C | core extracted (capacitance), runs/signoff_run.md |
| Model against the transistors, -20 C to 85 C | 1 mV | 0.028 mV | fast_hot | model on the core extracted (capacitance), runs/signoff_run.md |

Rows marked own are the project's, each kept after a failure that it guards against (signoff/caduceusref.toml gives the reasons). signoff labels the rows of signoff/caduceusref.toml "on the schematic", because six of its seven leaves are not drawn yet; bgr_core in them is the extraction. The verdict of signoff/bgr_core.toml is SIGNOFF PASS, with DRC clean, LVS matched and the planted layout fault tests/faults/dummy_collectors_on_vss.patch caught by LVS. The verdict of signoff/caduceusref.toml is SIGNOFF OPEN, only on the five rows of the trim register's logic, which is not built yet (signoff/pending). Both planted circuit faults, tests/faults/r2_half_miscounted.patch and tests/faults/feedback_divider_length.patch, are caught by the vref_typical row, and the first moves the model's VREF at 27 C from 1.0221 V to 0.9824 V (runs/model_runs.md). Off the locked corners, runs/tc_crossings.md holds the passives crossings and runs/stress.md the device voltages at 3.6 V, both made on the redrawn core. runs/crossings.md (every bench at the crossings of the specification's ranges) and runs/startup_mismatch.md (start-up under mismatch) were made on the core before its redraw, with the 311 ohm unit and without full dummies, and on the buffer before its Schmitt input; they have not been made again since.

## Core layout

![bgr_core layout](doc/bgr_core_layout.png)

The picture is made by `make layout-picture` (layout/bgr_core.py). The core is 427 um by 246 um (105,310 um2, runs/signoff_bgr_core.md): the divider string at the left, the npn13G2 array with its dummy ring at the right, a channel of Metal5 trunks between them, and the matched R1, R2 and RC string under the channel. R1, R2 and RC are 11, 38 and 18 units of one 622 ohm rppd in mirrored blocks, every unit wired alike. layout/README.md gives the arrangement.

## Set-up and use

The project needs the sign-off command `signoff`, which judges every row of the specification over the corners and mismatch and signs off the drawn core's DRC, LVS and extraction. Its last line is the verdict, and only SIGNOFF PASS is signed off. It also needs ngspice 45 and the IHP SG13G2 kit under `PDK_ROOT`, as installed on the design machines, and Python 3.11 or newer. The make targets install the package's own Python dependencies (numpy, scipy, pytest, klayout and matplotlib).

On a fresh machine two commands do all the set-up:

| Command | What it does |
|---|---|
| `make sim` | runs every bench of the whole reference at tt and prints the table of its rows |
| `make test` | runs the package's tests, draws the core and checks its kit rules, extracts it and checks what its wiring adds to R1, R2 and RC, runs `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |

CI runs `.ci/run`, which calls `make test`.

Other targets:

| Command | Result |
|---|---|
| `make layout` | build/gds/bgr_core.gds from layout/bgr_core.py (never committed) |
| `make layout-picture` | the same, with doc/bgr_core_layout.png |
| `make kitrules` | the project's own measurement of the kit's LU.b tie distance and wide-metal spacing on the drawn core |
| `make core` | circuits/bgr_core.spice from scripts/gen_bgr_core.py |
| `make extracted` | build/extracted_rc/bgr_core.spice and build/extracted_c/bgr_core.spice, the drawn core extracted for the two configurations with selft=0 put back (never committed) |
| `make wiring` | runs/core_wiring.md, the resistance that the wiring adds to R1, R2 and RC, the ratio error that it makes (fails at 0.05 %) and the coupling of the core's sensitive nets |
| `make rc-sweep` | runs/rc_sweep.md, R2 and RC over whole units at the three corners |
| `make tc-crossings` | runs/tc_crossings.md, the passives crossings for three centrings |
| `make crossings` | runs/crossings.md, every bench at the crossings of the specification's ranges, with the saturation margin |
| `make stress` | runs/stress.md, the largest device voltages at 3.6 V against the kit's ratings |
| `make startup-mismatch` | runs/startup_mismatch.md, start-up under 20 mismatch samples at slow_cold and at ss, 2.7 V, 85 C |
| `make model-runs` | runs/model_runs.md, the model bench on the schematic core and on the core extracted with capacitance, its noise by block against the transistors, its terms and mismatch budget, and the planted fault r2_half_miscounted |
| `make datasheet-runs` | runs/datasheet_runs.md, the datasheet's curves and transient figures on the transistors, with their tables in build/datasheet/ (never committed) |
| `make datasheet-plots` | the datasheet's figures in doc/, from build/datasheet/ and from the model bench's tables in `MODEL_RUNS` |

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one leaf a file (bgr_core, bgr_loads, bgr_amp, bgr_start, curv_bias, curv_rz, ref_buffer) and the top level caduceusref.spice |
| benches/ | one ngspice deck a measurement, run by `signoff`; benches/blocks/ holds block-level decks for design and benches/datasheet/ the decks of the datasheet's curves |
| layout/ | the core's layout script and its notes |
| caduceusref/ | the model of VREF (model.py) with its bench, block simulations, noise spectrum and mismatch budget, the temperature coefficient, the noise integration, the kit-rule check, the extraction step and the wiring record |
| signoff/ | the two configurations, the copies of the locked limits and the pending list |
| scripts/ | the core's netlist generator, the sweeps, the crossings, the stress bench, the model's runs outside sign-off, the datasheet's runs and figures and the writer of sign-off records, with a design-only configuration for the crossings |
| doc/ | the datasheet, design notes, the design review, the layout picture and the datasheet figures |
| runs/ | recorded sweeps, crossings and the last sign-off tables |
| tests/ | pytest tests, with inputs that the project writes in tests/cases/ and the planted circuit and layout faults in tests/faults/ |

## Open work

`signoff/pending` lists what is not met or not built, each with its reason and the runs that show it: the five rows of the trim register's logic and flow and its planted logic fault, which come with the trim register, the trim DAC itself, and the temperature coefficient at the passives crossings, which is out of reach without trim after three recorded attempts. `make crossings` and `make startup-mismatch` are still to be made again on the redrawn core and the buffer with its Schmitt input; their records in runs/ hold the circuit before both. `doc/design_review.rst` keeps the findings of the design reviews with the test or run that covers each, and `doc/design_notes.rst` the failures met on the way.
