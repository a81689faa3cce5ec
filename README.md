# caduceusref

caduceusref is a buffered, curvature-corrected Brokaw bandgap reference on IHP SG13G2 for the ADC of a wearable EEG and ECG acquisition chip. It gives 1.024 V, or 2.048 V with the RANGE pin high, into 10 pF to 100 pF and up to 0.5 mA either way, from a 2.7 V to 3.6 V supply over -20 C to 85 C. Noise and drift come first, so the core runs at 16 uA with large PMOS loads, and a third npn13G2 cancels the bow of the base-emitter voltage. VREF and its temperature coefficient are trimmed at production test by a 7-bit slope code and a 6-bit level code, which arrive at the levels of the 1.2 V logic supply VDDD.

Every circuit is a hand-written ngspice subcircuit on the kit's sg13_hv MOS, npn13G2, rppd and cap_cmim devices. The Brokaw array and its resistor strings are written by `scripts/gen_bgr_core.py`, and the core is drawn by `layout/bgr_core.py`, a klayout.db script on the kit's PCells. The model of VREF, which takes its parameters from block simulations at each corner, the production trim procedure (`caduceusref/trim.py`) and its bench on the transistors, the box-method temperature coefficient, the noise integration, the device-stress measurement and the check of two kit rules on the drawn core are product code in the Python package `caduceusref` and in scripts/.

## Block diagram

```
 VDD ──┬───────────────┬───────────────────┬───────────────┬──────────────────┐
       │               │                   │               │                  │
   bgr_start       bgr_loads ──── d2 ──► bgr_amp        curv_bias         ref_buffer
   lifts vcas,     PMOS mirror, vgp     folded cascode   OTA senses vtap   PMOS input,
   pulls d2 down   NMOS clamps on       on its own       at vsense, sinks  class-AB output,
   until core runs c1 c2 c3, vcas,      resistor bias,   I_Z = 8 uA        gain 1 or 2 by
       │           vgpc, vbp            Miller cap on a  from e3           RANGE at its
       │               │                class-AB follower  │   curv_rz    inverting input
       │           bgr_core ◄──── vcore ───┘               │   R_Z on         │
       │           Q1 64 x Nx1, Q2 64 x Nx8, Q3 64 x Nx1 ◄─┘   vsense         ├──► VREF
       │           R1, R2, RC from e, divider vcore ► vbg,                    ▲
       │           tap vcore ► vtap_hi, vtap_lo ► VSS                         │ vtrim
       │               ▲ e              vtap_hi, vtap_lo ──► trim_level ──────┘
       │           trim_slope ◄── vgp, vgpc                 63 segments of 307 ohm,
       │           7 bits of PTAT current from VDD,         vtap at tap 32 ► curv_bias,
       │           each steered into e or a dump            a tree of gates picks vtrim
       │               ▲ s6..s0, s6b..s0b                       ▲ l5..l0, l5b..l0b
       │           trim_ls ─────────────────────────────────────┘
       │           13 latches from VDDD levels to VDD ◄── VDDD, SLOPE6..SLOPE0, LEVEL5..LEVEL0
       │               ▲ force
       │           vddd_ok ◄── VDDD, holds force high while VDDD is below about 0.6 V
 VSS ──┴──────────────────────────────────────────────────────────────────────────────────────────
```

The slope trim, trim_slope, mirrors seven binary-weighted PTAT currents from the core mirror's gate VGP, with cascodes on VGPC, and steers each into node e of the core or into a dump to VSS. The current into e flows in R2, so it adds a PTAT voltage to VBG and moves both VREF and its tilt. The level trim, trim_level, is a string of 63 equal rppd segments of 307 ohm between VTAP_HI and VTAP_LO of the core's tap. VTAP, tap 32, feeds curv_bias, and a six-level tree of transmission gates picks VTRIM for the buffer's input, where no current flows. The 13 level shifters of trim_ls take the code from VDDD levels to VDD. vddd_ok holds FORCE high while VDDD is below about 0.6 V, so every shifter holds the reset code, slope 1000000 and level 100000. These are the mid codes, which are the untrimmed design.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 2.7 V to 3.6 V |
| VSS | supply | ground and substrate |
| VDDD | supply | 1.08 V to 1.32 V, the trim register's logic supply. Below about 0.6 V the code is the reset code |
| RANGE | input, CMOS levels on VDD, into a Schmitt trigger | low gives 1.024 V, high gives 2.048 V |
| SLOPE6 to SLOPE0 | input, CMOS levels on VDDD | slope code with SLOPE6 as its most significant bit, reset code 1000000 |
| LEVEL5 to LEVEL0 | input, CMOS levels on VDDD | level code with LEVEL5 as its most significant bit, reset code 100000 |
| VREF | output | 1.024 V or 2.048 V into 10 pF to 100 pF and up to 0.5 mA either way |

The code pins carry static levels, which the trim register will drive. Until it exists they are driven by the user's logic on VDDD or tied. With VDDD absent the code is the reset code, provided the code pins are low, as the outputs of logic on VDDD are. doc/datasheet.rst gives the trim procedures.

## Results

The datasheet, doc/datasheet.rst, gives every figure with its minimum, typical and maximum over the corners, its source and its run, with the curves, the trim and the untrimmed error by block.

Every locked row is judged with the core drawn and extracted, and at the mid trim code unless the row names a trim. `signoff run signoff/caduceusref.toml` (runs/signoff_run.md) simulates the whole reference with bgr_core extracted with capacitance only and the ten other leaves as transistor schematics, and `signoff run signoff/bgr_core.toml` (runs/signoff_bgr_core.md) judges tc with the core extracted with resistance and capacitance, because the matched string and its emitter and return paths carry the core's precision currents. Both extractions come from `make extracted`, which puts back the `selft=0` that signoff's extraction drops. `make wiring` (runs/core_wiring.md) gives what the wiring adds to R1, R2 and RC, and the model runs are in runs/model_runs.md. The corners are tt (3.3 V, VDDD 1.2 V, 27 C), slow_cold (ss, 2.7 V, VDDD 1.08 V, -20 C, wcs passives and bipolars) and fast_hot (ff, 3.6 V, VDDD 1.32 V, 85 C, bcs).

The figures below are from the clean-clone CI run of commit d51a0e3 (runs/signoff_run.md and runs/signoff_bgr_core.md).

| Row | Limit | Worst | Where | Source and run |
|---|---|---|---|---|
| VREF error, typical, both ranges and loads | within ±0.5 % | -0.02545 % | tt iload=0.5m range=0 | core extracted (capacitance), runs/signoff_run.md |
| VREF error, every corner | within ±2 % | -0.6769 % | fast_hot iload=0.5m range=1 | core extracted (capacitance), runs/signoff_run.md |
| Temperature coefficient, box method, -20 C to 85 C | 40 ppm/C | 27.91 ppm/C | fast_hot range=0 | core extracted (capacitance), runs/signoff_run.md |
| Temperature coefficient with the core's wiring resistance | 40 ppm/C | 28.72 ppm/C | fast_hot range=0 | core extracted (resistance and capacitance), runs/signoff_bgr_core.md |
| Temperature coefficient at typical (stretch) | 15 ppm/C | 6.744 ppm/C | tt range=0 | core extracted, runs/signoff_run.md and runs/signoff_bgr_core.md |
| Ratio error that the wiring makes in R2/R1, R2/RC and R2E/R1 (own) | 0.05 % | -0.029 % | R2/RC | core extracted (resistance), runs/core_wiring.md |
| Standard deviation of VREF under mismatch | 6 mV | 4.516 mV | tt range=0, sigma of 40 samples | core extracted (capacitance), runs/signoff_run.md |
| Standard deviation of VREF, model | 6 mV | 4.58 mV | tt, kit mismatch parameters | model, runs/model_runs.md |
| Output noise, 1 Hz to 1 kHz | 20 uVrms | 10.38 uVrms | fast_hot range=0 | core extracted (capacitance), runs/signoff_run.md |
| Output noise on the 2.048 V range (stretch) | 30 uVrms | 21.3 uVrms | fast_hot range=1 | core extracted (capacitance), runs/signoff_run.md |
| Output noise, 0.1 Hz to 10 Hz | none | 58.0 uVpp | fast_hot | model composed from block .noise runs, runs/model_runs.md |
| Supply rejection at 1 kHz, both ranges | 45 dB | 48.92 dB | slow_cold range=1 | core extracted (capacitance), runs/signoff_run.md |
| Start-up to 0.1 % after a 10 us ramp | 200 us | 38.5 us | slow_cold range=1 | core extracted (capacitance), runs/signoff_run.md |
| Restart from the zero-current state (VCORE at 0 V and d2 at VDD for 10 us) to 0.1 % of VREF before it (own) | 200 us | 24.68 us | slow_cold range=1 | core extracted (capacitance), runs/signoff_run.md |
| Start-up at ss, 2.7 V, 85 C (own) | 200 us | 31.73 us | slow_cold range=0 temp=85 | core extracted (capacitance), runs/signoff_run.md |
| Start-up circuit current once running | 100 nA | 51.15 nA | fast_hot range=0 | core extracted (capacitance), runs/signoff_run.md |
| Buffer phase margin, 10 pF and 100 pF, three loads | 45 deg | 66.23 deg | fast_hot cload=100p iload=0 range=0 | core extracted (capacitance), runs/signoff_run.md |
| Output impedance over the load capacitor's (own) | 1.5 | 1.039 | fast_hot cload=100p iload=0.5m range=0 | core extracted (capacitance), runs/signoff_run.md |
| Core loop and curvature loop phase margin | 45 deg | 58.17 deg | fast_hot | core extracted (capacitance), runs/signoff_run.md |
| Core loop phase margin at ss, 2.7 V, 85 C (own) | 45 deg | 63.62 deg | slow_cold temp=85 | core extracted (capacitance), runs/signoff_run.md |
| Supply current, typical | 130 uA | 117.2 uA | tt range=1 | core extracted (capacitance), runs/signoff_run.md |
| Supply current with RANGE held at VDD/2, typical (own) | 130 uA | 117.6 uA | tt | core extracted (capacitance), runs/signoff_run.md |
| VREF error with RANGE held at VDD/2 (own) | within ±0.5 % at tt, ±2 % elsewhere | -0.6608 % | fast_hot | core extracted (capacitance), runs/signoff_run.md |
| Largest collector-emitter voltage of Q1, Q2 and Q3, at 3.6 V, hot and cold | 1.2 V | 0.8362 V | slow_cold temp=-20 vdd=3.6 | core extracted (capacitance), runs/signoff_run.md |
| Model against the transistors, -20 C to 85 C | 1 mV | 0.02196 mV | tt | model on the core extracted (capacitance), runs/signoff_run.md |
| VREF at 27 C after the one-temperature trim | within ±0.05 % | -0.01403 % | tt | trim bench, core extracted (capacitance), runs/signoff_run.md |
| VREF at 27 C after the two-temperature trim | within ±0.05 % | -0.01068 % | tt | trim bench, core extracted (capacitance), runs/signoff_run.md |
| Temperature coefficient after the one-temperature trim | 18 ppm/C | 11.59 ppm/C | fast_hot | trim bench, core extracted (capacitance), runs/signoff_run.md |
| Temperature coefficient after the two-temperature trim | 2.5 ppm/C | 1.337 ppm/C | tt | trim bench, core extracted (capacitance), runs/signoff_run.md |
| Zero-tilt slope code, distance inside the slope range | 0 codes | 43.83 | fast_hot | trim bench, core extracted (capacitance), runs/signoff_run.md |
| Level code 0 against the mid code, whole circuit at 27 C | -8 mV or lower | -8.139 mV | fast_hot | trim bench, core extracted (capacitance), runs/signoff_run.md |
| Level code 63 against the mid code, whole circuit at 27 C | +7.75 mV or higher | 7.885 mV | fast_hot | trim bench, core extracted (capacitance), runs/signoff_run.md |
| Slope code monotonic, every step of the 128 codes positive | every step | 1 | tt | slope DAC alone (trim_slope_dac), runs/signoff_run.md |
| Largest slope step, referred to VREF | 0.5 mV | 0.4909 mV | slow_cold | slope DAC alone (trim_slope_dac), runs/signoff_run.md |
| Slope code 0 against the mid code, referred to VREF | -29 mV or lower | -30.32 mV | fast_hot | slope DAC alone (trim_slope_dac), runs/signoff_run.md |
| Slope code 127 against the mid code, referred to VREF | +29 mV or higher | 29.89 mV | fast_hot | slope DAC alone (trim_slope_dac), runs/signoff_run.md |
| Level code monotonic, every step of the 64 codes positive | every step | 1 | tt | level string and tree alone (trim_level_string), runs/signoff_run.md |
| Level code 0 against the mid code, at 1.024 V | -8 mV or lower | -8.161 mV | slow_cold | level string and tree alone (trim_level_string), runs/signoff_run.md |
| Level code 63 against the mid code, at 1.024 V | +7.75 mV or higher | 7.906 mV | slow_cold | level string and tree alone (trim_level_string), runs/signoff_run.md |
| Level shifters from their reset rail, VDDD absent and removed | 0.01 V | 0.000152 V | fast_hot | trim_off bench, core extracted (capacitance), runs/signoff_run.md |
| VREF after VDDD is removed, against VDDD absent from power-up | 0.1 mV | 0.004 mV | slow_cold | trim_off bench, core extracted (capacitance), runs/signoff_run.md |
| Supply current rise after VDDD is removed, against VDDD absent | 0.5 uA | -0.0002 uA | slow_cold | trim_off bench, core extracted (capacitance), runs/signoff_run.md |

Rows marked own are the project's, each kept after a failure that it guards against. The trim's rows are the project's too, and signoff/caduceusref.toml gives the reason for each. signoff labels the rows of signoff/caduceusref.toml "on the schematic", because ten of its eleven leaves are not drawn yet, and bgr_core in them is the extraction. The planted layout fault tests/faults/dummy_collectors_on_vss.patch must be caught by LVS in signoff/bgr_core.toml. The planted circuit faults tests/faults/r2_half_miscounted.patch and tests/faults/feedback_divider_length.patch must be caught by the vref_typical row, and tests/faults/slope_bit_miscounted.patch, which writes bit 5 of the slope DAC with three units, by the slope_step row. In the CI run of commit d51a0e3 bgr_core was SIGNOFF PASS with its layout fault caught, and caduceusref SIGNOFF OPEN on the five open rows of the trim register's logic, with all three circuit faults caught (runs/signoff_run.md).

runs/model_runs.md, runs/datasheet_runs.md, runs/stress.md, runs/rc_sweep.md and runs/tc_crossings.md were made on the core before its recentring and before the trim, and have not been made again. runs/crossings.md (every bench at the crossings of the specification's ranges) and runs/startup_mismatch.md (start-up under mismatch) are older still, made before the core was redrawn with the 622 ohm unit and before the Schmitt input of RANGE. runs/core_wiring.md holds the recentred core.

## Core layout

![bgr_core layout](doc/bgr_core_layout.png)

The picture is made by `make layout-picture` (layout/bgr_core.py). The core is 441 um by 247 um (109,110 um2 as signoff measures it in the CI run of commit d51a0e3): the divider string at the left, the npn13G2 array with its dummy ring at the right, a channel of Metal5 trunks between them, and the matched R1, R2 and RC string under the channel. R1, R2 and RC are 11, 35 and 16 units of one 622 ohm rppd in mirrored blocks, every unit wired alike, with R2's extra unit in its right half (17 and 18 units). The divider string holds RT2, RT1, RB1 and RB2 as 49, 5, 3 and 21 units of 25 kohm, and leaves RT1 and RT2 open at VTAP_HI and VTAP_LO for the level trim's string, which is not drawn yet. The E port, where the slope trim's current enters, is labelled on the e line where it meets the string. layout/README.md gives the arrangement.

## Set-up and use

The project needs the sign-off command `signoff`, which judges every row of the specification over the corners and mismatch and signs off the drawn core's DRC, LVS and extraction. Its last line is the verdict, and only SIGNOFF PASS is signed off. It also needs ngspice 45 and the IHP SG13G2 kit under `PDK_ROOT`, as installed on the design machines, and Python 3.11 or newer. The make targets install the package's own Python dependencies (numpy, scipy, pytest, klayout and matplotlib).

On a fresh machine two commands do all the set-up:

| Command | What it does |
|---|---|
| `make sim` | runs the benches of the whole reference at tt (vref, tc, mismatch, noise, psrr, startup, bufpm, corepm, idd, vce and range_mid) and prints each bench's rows as it finishes, with its place in the list, under a heading that says bgr_core is extracted with capacitance and the other leaves are transistor schematics at the mid trim code, then the table of all of them |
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
| `make wiring` | runs/core_wiring.md, the resistance that the wiring adds to R1, R2 and RC and to R2 as the slope trim's current sees it, the ratio error that it makes (fails at 0.05 %) and the coupling of the core's sensitive nets |
| `make rc-sweep` | runs/rc_sweep.md, R2 and RC over whole units at the three corners |
| `make tc-crossings` | runs/tc_crossings.md, the passives crossings for three centrings |
| `make trim-samples` | runs/trim_samples.md, the trim bench on ten fixed-seed mismatch samples at tt and at slow_cold and at the four passives crossings |
| `make step-compare` | runs/transient_steps.md, the long transients at their committed time step and at coarser ones, with each run's time |
| `make crossings` | runs/crossings.md, every bench at the crossings of the specification's ranges, with the saturation margin |
| `make stress` | runs/stress.md, the largest device voltages at 3.6 V against the kit's ratings |
| `make startup-mismatch` | runs/startup_mismatch.md, start-up under 20 mismatch samples at slow_cold and at ss, 2.7 V, 85 C |
| `make model-runs` | runs/model_runs.md, the model bench on the schematic core and on the core extracted with capacitance, its noise by block against the transistors, its terms and mismatch budget, and the planted fault r2_half_miscounted |
| `make datasheet-runs` | runs/datasheet_runs.md, the datasheet's curves and transient figures on the transistors, with their tables in build/datasheet/ (never committed) |
| `make datasheet-plots` | the datasheet's figures in doc/, from build/datasheet/ and from the model bench's tables in `MODEL_RUNS` |

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one leaf a file (bgr_core, bgr_loads, bgr_amp, bgr_start, curv_bias, curv_rz, ref_buffer, trim_slope, trim_level, trim_ls, vddd_ok) and the top level caduceusref.spice |
| benches/ | one ngspice deck a measurement, run by `signoff`, with the shared includes for settling, KLU and the trim code pins. benches/blocks/ holds block-level decks, of which those of the slope DAC and the level string are sign-off benches, and benches/datasheet/ the decks of the datasheet's curves |
| layout/ | the core's layout script and its notes |
| caduceusref/ | the model of VREF (model.py) with its bench, block simulations, noise spectrum and mismatch budget, the production trim (trim.py) and its bench (trim_bench.py), the temperature coefficient, the noise integration, the kit-rule check, the extraction step and the wiring record |
| signoff/ | the two configurations, the copies of the locked limits and the pending list |
| scripts/ | the core's netlist generator, the generator of the operating-point guesses, the sweeps, the crossings, the trim samples, the time-step comparison, the stress bench, the model's runs outside sign-off, the datasheet's runs and figures and the writer of sign-off records, with a design-only configuration for the crossings |
| doc/ | the datasheet, design notes, the design review, the layout picture and the datasheet figures |
| runs/ | recorded sweeps, crossings and the last sign-off tables |
| tests/ | pytest tests, with inputs that the project writes in tests/cases/ and the planted circuit and layout faults in tests/faults/ |

## Open work

The trim register, with its serial port (CSN, SCK, SDI, RSTN and SDO), is later work. Until it exists the code pins are driven by the user's logic or tied, and the five rows of its logic and flow (logic_bench, logic_reset, flow_violations, flow_slack_slow and flow_slack_fast) and its planted logic fault have nothing to run. `signoff/pending` lists what is not met or not built, each with its reason and the runs that show it, among them these rows and the records that are still to be made on the trimmed circuit. The records that were made before the recentring, listed under Results, are still to be made again. `doc/design_review.rst` keeps the findings of the design reviews with the test or run that covers each, and `doc/design_notes.rst` the failures met on the way.
