caduceusref datasheet
=====================

caduceusref is a buffered, curvature-corrected Brokaw bandgap voltage reference on IHP SG13G2. It gives 1.024 V, or 2.048 V with the RANGE pin high, to the ADC of a wearable EEG and ECG acquisition chip, where low-frequency noise and drift matter most. The core runs two npn13G2 groups of 64 units at a 1:8 emitter ratio with cascoded PMOS collector loads, and a third group of 64 units, biased at a temperature-independent current, cancels the T ln T bow of the base-emitter voltage. A class-AB buffer drives up to 100 pF and 0.5 mA either way. VREF and its temperature coefficient are trimmed at production test by a 7-bit slope code and a 6-bit level code, which arrive at the levels of the logic supply VDDD. The mid codes, which are also the reset code, leave the reference untrimmed.

The sign-off figures come from the clean-clone CI run of commit d51a0e3 (runs/signoff_run.md, runs/signoff_bgr_core.md). A figure that this run did not give reads n.r. (not recorded). Each figure names its source: the transistors with the core drawn and extracted with capacitance only and the other ten leaves as schematics (extracted), the same with the core extracted with resistance and capacitance (extracted with resistance), the transistors on the schematic of every leaf, a block bench of one trim leaf alone (block), or the model of caduceusref/model.py. Each also names the record in runs/ of the run that made it. The corners are tt (3.3 V, VDDD 1.2 V, 27 C), slow_cold (ss, 2.7 V, VDDD 1.08 V, -20 C, wcs resistors, capacitors and bipolars) and fast_hot (ff, 3.6 V, VDDD 1.32 V, 85 C, bcs). Minimum and maximum are taken over these three corners, and typical is tt. runs/datasheet_runs.md, runs/model_runs.md, runs/stress.md and runs/tc_crossings.md were made on the core before its recentring and before the trim, and runs/crossings.md and runs/startup_mismatch.md earlier still, before the core was redrawn with the 622 ohm unit and before the Schmitt input of RANGE. None of them has been made again, so the figures taken from them below hold the circuit of that time.

Block diagram
-------------

::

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

The error amplifier bgr_amp senses the collector current balance at d2 and drives vcore, from which the base divider sets vbg. The tap runs from vcore through RT1, the level trim's string and RT2 to VSS, and gives vtap, which sets the curvature current, and vtrim near 1.024 V. The buffer follows vtrim on the 1.024 V range and doubles it on the 2.048 V range. RANGE switches the buffer's inverting input between VREF and the midpoint of its feedback divider, where no current flows, so both gains are exact. While the core carries less than a fifth of its current, bgr_start lifts the clamp gate vcas and pulls d2 down, so the amplifier drives vcore up from any state in which the core is off, and once the core runs it draws only the detector's bias of about 40 nA.

The slope trim, trim_slope, mirrors seven binary-weighted currents from the core mirror's gate VGP, with cascodes on VGPC, so each is a fixed share of the core current and is proportional to absolute temperature. A PMOS pair steers each bit's current into node e of the core or into a dump to VSS. The current into e flows in R2 and adds a PTAT voltage to VBG, which moves VREF and its slope against temperature together. The level trim, trim_level, is a string of 63 equal rppd segments of 307 ohm between VTAP_HI and VTAP_LO. VTAP is tap 32 whatever the code, so the level code leaves the curvature current alone, and a six-level tree of transmission gates picks VTRIM for the buffer's input. The 13 static level shifters of trim_ls take the code from VDDD levels to VDD, and vddd_ok holds every shifter at the reset code while VDDD is absent.

RANGE drives a Schmitt trigger in ref_buffer, followed by two inverters that drive the range-select switches. The trigger's input stacks and feedback devices are long, narrow sg13_hv devices, so RANGE held at any level between the rails adds at most 1.03 uA to the supply current. The thresholds lie between 0.386 VDD and 0.570 VDD at the three corners, with about 0.48 V of hysteresis, and a RANGE edge that takes 1 ms switches the range once. Each change of range draws a brief supply-current peak, up to 373 uA at fast_hot within 5 us before and 50 us after the switching point, while the decoder's edges pass and the buffer charges the load capacitor to the new value (runs/datasheet_runs.md). The range_mid rows hold RANGE at half the supply from power-up and judge VREF against the VREF rows' error band and the supply current against its limit. They held at 117.6 uA at tt and within -0.661 % to +0.596 % of VREF at the three corners (runs/signoff_run.md).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 22 66

   * - Pin
     - Type
     - Function
   * - VDD
     - supply
     - 2.7 V to 3.6 V
   * - VSS
     - supply
     - ground and substrate
   * - VDDD
     - supply
     - 1.08 V to 1.32 V, the logic supply of the trim register and of the code pins. Below about 0.6 V the code is the reset code
   * - RANGE
     - digital input
     - low for 1.024 V, high for 2.048 V, CMOS levels on VDD, into a Schmitt trigger inside the IP
   * - SLOPE6 to SLOPE0
     - digital input
     - slope code with SLOPE6 as its most significant bit, CMOS levels on VDDD, static. Reset code 1000000
   * - LEVEL5 to LEVEL0
     - digital input
     - level code with LEVEL5 as its most significant bit, CMOS levels on VDDD, static. Reset code 100000
   * - VREF
     - analog output
     - 1.024 V or 2.048 V

The code pins carry static levels and draw no current but leakage. They will be driven by the trim register, which is later work, and until then by the user's logic on VDDD, or tied. A pin must not float while VDDD is present.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage VDD
     - 2.7
     - 3.3
     - 3.6
     - V
   * - Logic supply VDDD, when present
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - Load capacitance on VREF
     - 10
     - 100
     - 100
     - pF
   * - Load capacitance behind a 1 kohm series resistor, no dc load
     - 10
     -
     - 10000
     - pF
   * - DC load current on VREF, either way
     -
     -
     - 0.5
     - mA

VDDD may be absent, in which case the code is the reset code (see Trim).

The sg13_hv devices are rated for a 3.3 V supply (SG13G2 Process Specification, sections 2.4 and 2.5). At 3.6 V the RANGE Schmitt trigger, its inverters and the range-select switches in ref_buffer and the detector's inverters in bgr_start see the full supply as gate-source or gate-bulk voltage, which is over the 3.3 V rating (runs/stress.md). The level shifters of trim_ls, the switches and transmission gates that they drive and the pull-up devices of vddd_ok, whose gates are on VSS, see the full supply across their gates in the same way. So does the d2 pull-down of bgr_start, whose gate run_b sits at VDD while the core is off, and which runs/stress.md predates. This is accepted as the top of the specification's supply range, which is 9 % above a 3.3 V rail. Every other device stays within its rating. The largest collector-emitter voltage of Q1, Q2 and Q3 is 0.95 V during start-up, against a 1.4 V rating. The dummies of the array have their collectors on VCORE and their bases on their emitters, so the collector-base junction holds their whole voltage, up to 2.16 V while VCORE overshoots in a start at slow_cold, against a 3.8 V rating (runs/stress.md).

Trim
----

VREF is trimmed on the 1.024 V range, and the 2.048 V range follows it through the buffer's gain. caduceusref stores no code. The code pins must carry the trimmed code whenever VDDD is present, and the trim register that will hold it is later work (signoff/pending). Both procedures are written in caduceusref/trim.py, and the trim bench (caduceusref/trim_bench.py, bench trim) runs them on the transistors at each corner.

Codes
~~~~~

.. list-table::
   :header-rows: 1
   :widths: 10 14 10 18 22 14 12

   * - Code
     - Pins
     - Values
     - Mid and reset code
     - One code at VREF, tt
     - Range at VREF, tt
     - Source
   * - Slope
     - SLOPE6 to SLOPE0
     - 0 to 127
     - 64 (1000000), 1.37 uA into e, 0.171 of one core leg
     - 21.4 nA more into e, about 0.48 mV at 27 C (0.46 mV on the whole circuit) and about 1.6 ppm/C of tilt
     - -30.6 mV at code 0 to +30.2 mV at code 127
     - slope DAC alone, bench trim_slope_dac
   * - Level
     - LEVEL5 to LEVEL0
     - 0 to 63
     - 32 (100000), VTRIM at VTAP
     - one segment of the string, 0.2553 mV at 1.024 V
     - -8.17 mV at code 0 to +7.92 mV at code 63
     - level string and tree alone, bench trim_level_string

The slope code s sends s/64 of the mid current into e, 21.4 nA a code at tt, and the DAC draws 2.72 uA from VDD at every code. Because the current is PTAT, a higher code raises VREF by a voltage that grows with absolute temperature, so VREF and its slope rise together. The step is referred to VREF at the leg current of 27 C. The level code l puts VTRIM on tap l, from tap 0 at VTAP_LO to tap 63 at VTAP_HI. The step is a fixed share of VREF, 0.0249 %, and the string is sized for a range of at least -8 mV to +7.75 mV at 1.024 V, which a 6-bit code reaches only with a step 2 % above 0.25 mV. No current flows in the tree, so its resistance adds no error. The monotonicity and the ranges of both codes are judged on the DAC and the string alone at every code, because a code sweep of the whole circuit would take minutes a code.

Reset code and VDDD
~~~~~~~~~~~~~~~~~~~

vddd_ok holds FORCE high while VDDD is below about 0.6 V and releases it at 0.65 V to 0.80 V of VDDD over the corners (benches/blocks/trim_ls.sp). While FORCE is high every level shifter is held at its reset value, slope 1000000 and level 100000, the mid codes, which are the untrimmed design. The detector's pull-up is a stack of long PMOS devices with their gates on VSS, and 0.3 pF from VDD lifts its node with the supply ramp, so the reset code holds from about 1 V of the ramp, before the core runs. With VDDD absent through start-up and after VDDD is removed from a trimmed part, VREF is therefore the untrimmed value (rows vddd_off_shifters, vddd_off_vref and vddd_off_supply). vddd_ok draws 41 nA to 66 nA from VDD with VDDD on and under 2 nA without.

The code pins must be low while VDDD is absent, as the outputs of logic on VDDD are. A pin held high without VDDD drives its shifter's set device against the reset force, and no bench covers that case.

Procedures
~~~~~~~~~~

Both procedures read VREF on the 1.024 V range with no load and the level code at its mid value until the level is chosen. Every reading must lie within 10 % of 1.024 V and every code within its range, or the procedure stops, because such a reading comes from a tester or circuit fault and not from a part to trim. A derived code is rounded to the nearest whole code, halves upward.

The one-temperature trim reads VREF at 27 C at slope codes 32 and 96 and draws the line VREF = a + b s through the two readings. It writes the slope code nearest (1.024 V - a) / b with the level code at 32 and reads VREF back. Because the slope code adds a PTAT voltage, the trim also removes the tilt of a part whose zero-tilt output V0 (VREF at the slope code of zero tilt) is 1.024 V. A part whose V0 lies elsewhere keeps a tilt in proportion to 1.024 V - V0.

.. list-table::
   :header-rows: 1
   :widths: 10 12 14 14 50

   * - Reading
     - Temperature
     - Slope code
     - Level code
     - Use
   * - 1
     - 27 C
     - 32
     - 32
     - first point of the line of VREF against the slope code
   * - 2
     - 27 C
     - 96
     - 32
     - second point of the line
   * - 3
     - 27 C
     - trimmed
     - 32
     - read-back, within ±0.05 % of 1.024 V

The two-temperature trim draws the same line at 27 C (a27 + b27 s) and at 85 C (a85 + b85 s). The zero-tilt code is the one at which VREF at 85 C lies below VREF at 27 C by the bow of a centred box, Vbow = -90 uV, the residual bow of the corrected curve at tt:

    s0 = (Vbow - (a85 - a27)) / (b85 - b27)

s0 must lie inside the slope range, or the part is refused. The trim writes the slope code nearest s0 with the level code at 32 and reads VREF at 27 C (V5). It then takes the level code nearest 32 + (1.024 V / V5 - 1) / r, where r is the level step as a share of VREF (0.2553 mV at 1.024 V), writes both codes and reads VREF back.

.. list-table::
   :header-rows: 1
   :widths: 10 12 14 14 50

   * - Reading
     - Temperature
     - Slope code
     - Level code
     - Use
   * - 1
     - 27 C
     - 32
     - 32
     - line of VREF against the slope code at 27 C
   * - 2
     - 27 C
     - 96
     - 32
     - line at 27 C
   * - 3
     - 85 C
     - 32
     - 32
     - line at 85 C
   * - 4
     - 85 C
     - 96
     - 32
     - line at 85 C
   * - 5
     - 27 C
     - trimmed
     - 32
     - VREF at the trimmed slope code, from which the level code is taken
   * - 6
     - 27 C
     - trimmed
     - trimmed
     - read-back, within ±0.05 % of 1.024 V

``make trim-samples`` runs the trim bench on ten fixed-seed mismatch samples at tt and at slow_cold and at the four passives crossings (runs/trim_samples.md, extracted). Of its 26 runs, 25 trimmed within every trim row: the one-temperature trim left at most 8.19 ppm/C at tt, 8.15 ppm/C at slow_cold and 14.95 ppm/C at the crossings, the two-temperature trim at most 1.40, 1.24 and 1.94 ppm/C, and VREF at 27 C was within 0.024 % of 1.024 V in both forms. One sample at slow_cold stopped on a time step in its settling transient and gave no figure. The benches read VREF at dc after each write, and the time that VREF takes to settle after a code change is not characterised.

Budgets
~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 22 10 40 28

   * - Budget
     - Limit
     - Share
     - Source
   * - Supply current from VDD
     - 4 uA
     - slope DAC 2.72 uA at every code, vddd_ok about 0.06 uA with VDDD on (41 nA to 66 nA over the corners, under 2 nA with VDDD absent)
     - benches trim_slope_dac and benches/blocks/trim_ls.sp
   * - Noise added at VREF, 1 Hz to 1 kHz
     - 2 uVrms
     - slope DAC 0.76 uVrms at the mid code and 1.12 uVrms at code 127, tree of the level trim 0.38 uVrms, summed in power 0.85 uVrms at the mid code and 1.18 uVrms at code 127
     - benches trim_slope_dac and trim_level_string

The level string carries the tap's own current, and the level shifters draw none once settled.

Electrical characteristics
--------------------------

On the 1.024 V range with 100 pF and no load, at the mid codes with VDDD at the corner's value, unless a condition says otherwise. The limit is the specification's where it sets one. Where a row spans several conditions, typical is the least favourable value at tt. Runs: ``signoff`` is runs/signoff_run.md (``signoff run signoff/caduceusref.toml``), ``model`` is runs/model_runs.md (``make model-runs``), ``wiring`` is runs/core_wiring.md (``make wiring``), ``sheet`` is runs/datasheet_runs.md (``make datasheet-runs``), ``core`` is runs/signoff_bgr_core.md (``signoff run signoff/bgr_core.toml``).

.. list-table::
   :header-rows: 1
   :widths: 24 20 8 8 8 8 7 17

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Source, run
   * - VREF, 1.024 V range
     - no load
     - 1.017
     - 1.024
     - 1.03
     -
     - V
     - extracted, signoff
   * - VREF error
     - both ranges, no load and 0.5 mA either way
     - -0.6769
     - -0.02545
     - 0.6286
     - ±2 (±0.5 at tt)
     - %
     - extracted, signoff
   * - VREF change with load
     - 0.5 mA sourced, then sunk, tt
     - -0.12
     -
     - 0.38
     -
     - mV
     - extracted, signoff (vref rows)
   * - Temperature coefficient, box method, -20 C to 85 C
     - three corners
     - 6.744
     - 6.744
     - 27.91
     - 40
     - ppm/C
     - extracted, signoff
   * - Temperature coefficient with the core's wiring resistance
     - core extracted with resistance and capacitance
     - 7.487
     - 7.487
     - 28.72
     - 40
     - ppm/C
     - extracted with resistance, core
   * - Ratio error that the core's wiring makes
     - R2/R1, R2/RC and R2E/R1, core extracted with resistance
     - -0.029
     -
     - 0.006
     - ±0.05 (own)
     - %
     - extracted with resistance, wiring
   * - Temperature coefficient, model
     - core extracted
     - 2.25
     - 2.25
     - 32.51
     -
     - ppm/C
     - model, model
   * - Model against transistors, -20 C to 85 C
     - largest difference, core extracted
     - 0.020
     - 0.026
     - 0.028
     - 1
     - mV
     - model and extracted, model
   * - Standard deviation of VREF at 27 C
     - 40 mismatch samples, tt
     - 
     - 4.516
     - 
     - 6
     - mV
     - extracted, signoff
   * - Standard deviation of VREF at 27 C
     - kit mismatch parameters, tt
     -
     - 4.58
     -
     - 6
     - mV
     - model, model
   * - Output noise, 1 Hz to 1 kHz
     - .noise
     - 8.728
     - 9.479
     - 10.38
     - 20
     - uVrms
     - extracted, signoff
   * - Output noise, 1 Hz to 1 kHz, 2.048 V range
     - .noise (stretch row)
     - 18.04
     - 19.53
     - 21.3
     - 30
     - uVrms
     - extracted, signoff
   * - Output noise, 0.1 Hz to 10 Hz
     - 6.6 times the rms, core extracted
     - 46.9
     - 51.9
     - 58.0
     -
     - uVpp
     - model composed from block .noise runs, model
   * - Supply rejection at 1 kHz
     - 1.024 V range
     - 54.82
     - 56.88
     - 58.18
     - 45
     - dB
     - extracted, signoff
   * - Supply rejection at 1 kHz
     - 2.048 V range
     - 48.92
     - 51.01
     - 52.34
     - 45
     - dB
     - extracted, signoff
   * - Supply rejection, least from 10 Hz to 1 MHz
     - near 0.7 MHz to 1 MHz, both ranges
     - 11.8
     - 12.0
     - 12.4
     -
     - dB
     - schematic, sheet
   * - Start-up to 0.1 % of final
     - 10 us supply ramp, both ranges
     - 24.31
     - 30.21
     - 38.5
     - 200
     - us
     - extracted, signoff
   * - Restart from the zero-current state to 0.1 % of VREF before it
     - VCORE held at 0 V and d2 at VDD for 10 us with VDD up, both ranges
     - 16.3
     - 21.69
     - 24.68
     - 200 (own row)
     - us
     - extracted, signoff
   * - VREF peak above its final value during start-up
     - 10 us supply ramp, 1.024 V range
     - 28.89
     - 34.82
     - 34.82
     -
     - %
     - extracted, signoff (startup bench, printed)
   * - VREF peak above its final value during start-up
     - 10 us supply ramp, 2.048 V range
     - 3.772
     - 4.122
     - 4.297
     -
     - %
     - extracted, signoff (startup bench, printed)
   * - VREF peak above its value before the restart
     - from the zero-current state, both ranges
     - 0
     - 0.6355
     - 0.979
     -
     - %
     - extracted, signoff (startup bench, printed)
   * - Start-up circuit current once running
     - both ranges
     - 22.94
     - 37.34
     - 51.15
     - 100
     - nA
     - extracted, signoff
   * - Buffer phase margin
     - 10 pF and 100 pF, no load and 0.5 mA either way, both ranges
     - 66.23
     - 67.49
     - 89.1
     - 45
     - deg
     - extracted, signoff
   * - Load capacitor at which the buffer phase margin falls to 45 deg
     - capacitor directly on VREF, no load, both ranges
     - 486
     - 539
     - 2022
     -
     - pF
     - schematic, sheet
   * - Buffer phase margin, capacitor behind 1 kohm
     - 10 pF to 10 nF, no load, both ranges
     - 53.4
     - 55.3
     - 86.6
     -
     - deg
     - schematic, sheet
   * - Output impedance over the load capacitor's, largest
     - 10 pF and 100 pF, no load and 0.5 mA either way, both ranges
     - 0.8235
     - 1.004
     - 1.039
     - 1.5 (own row)
     -
     - extracted, signoff
   * - Core and curvature loop phase margin
     - both loops
     - 58.17
     - 62.44
     - 66.77
     - 45
     - deg
     - extracted, signoff
   * - Supply current
     - no load, 1.024 V range
     - 82.7
     - 115.3
     - 146.6
     - 130 at tt
     - uA
     - extracted, signoff; schematic, sheet
   * - Supply current
     - no load, 2.048 V range
     - 84.3
     - 117.2
     - 148.8
     - 130 at tt
     - uA
     - extracted, signoff; schematic, sheet
   * - Supply current, RANGE held at VDD/2
     - through 1 kohm, no load
     - 86.61
     - 117.6
     - 153
     - 130 at tt
     - uA
     - extracted, signoff (range_mid rows)
   * - VREF error, RANGE held at VDD/2
     - from the nearer of 1.024 V and 2.048 V, no load
     - -0.6608
     - -0.01455
     - 0.5958
     - ±2 (±0.5 at tt)
     - %
     - extracted, signoff (range_mid rows)
   * - Largest collector-emitter voltage of Q1, Q2 and Q3, at 3.6 V, hot and cold
     - VDD 3.6 V, -20 C and 85 C
     - 0.6719
     - 0.8301
     - 0.8362
     - 1.2
     - V
     - extracted, signoff
   * - RANGE switching time to 0.1 %
     - RANGE rises
     - 13.8
     - 17.5
     - 22.2
     -
     - us
     - schematic, sheet
   * - RANGE switching time to 0.1 %
     - RANGE falls
     - 7.2
     - 9.5
     - 12.8
     -
     - us
     - schematic, sheet
   * - RANGE rising threshold
     - RANGE ramped from 0 V to VDD in 1 ms, as a share of VDD
     - 0.524
     - 0.541
     - 0.570
     -
     - VDD
     - schematic, sheet
   * - RANGE falling threshold
     - RANGE ramped from 0 V to VDD in 1 ms, as a share of VDD
     - 0.386
     - 0.393
     - 0.396
     -
     - VDD
     - schematic, sheet
   * - RANGE hysteresis
     -
     - 470
     - 488
     - 496
     -
     - mV
     - schematic, sheet
   * - Supply current added by RANGE between the rails
     - largest over the ramps, against RANGE at the rail on the same side
     - 0.49
     - 0.88
     - 1.03
     -
     - uA
     - schematic, sheet
   * - Area of the drawn core
     - bgr_core, 441 um by 247 um
     - 
     - 109110
     - 
     -
     - um2
     - layout, signoff (bgr_core.area_um2 of the CI run of commit d51a0e3)

The dummies' collectors are on VCORE, so their collector-emitter voltage is VCORE (1.136 V at tt, runs/model_runs.md), which this row does not include.

Every row of the specification is judged at the three corners. The restart row is the project's own, startup_zero_state: VCORE is held at 0 V and d2 at VDD for 10 us, which is the state of a core that carries no current, and VREF must come back within 0.1 % of its value before the hold. The output impedance row is the project's own too: it holds the damping of the output device's loop through its gate, which the phase-margin probe of the buffer's main loop does not break, and a value near 1 means that the load capacitor sets the impedance at high frequency with no resonance. The two stretch rows are a temperature coefficient of at most 15 ppm/C at tt and at most 30 uVrms of noise on the 2.048 V range, met at 6.744 ppm/C and 21.3 uVrms (runs/signoff_run.md). Under mismatch, 20 samples at slow_cold and 20 at ss, 2.7 V, 85 C started within 38.0 us and restarted within 19.3 us after VCORE alone was held at 0 V, on the 1.024 V range (runs/startup_mismatch.md, made before the zero-current restart). During a start-up from a 10 us supply ramp VREF can rise past its final value before it settles, by up to 34.8 % on the 1.024 V range and 4.3 % on the 2.048 V range, as the startup bench printed in the CI run of commit d51a0e3 (runs/signoff_run.md holds its rows, not these figures). The specification sets no limit on this peak, and a circuit supplied from VREF must tolerate it.

Trimmed reference and trim circuits
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The trim bench trims the part at each corner by both procedures and sweeps each trimmed part from -20 C to 85 C. The block rows come from benches/blocks/trim_slope.sp and benches/blocks/trim_level.sp, run at every code, and the VDDD rows from benches/trim_off.sp, which keeps VDDD absent through start-up, writes a code that flips every shifter and then removes VDDD.

.. list-table::
   :header-rows: 1
   :widths: 24 20 8 8 8 8 7 17

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Source, run
   * - VREF error at 27 C after the one-temperature trim
     - against 1.024 V, read back by the procedure
     - -0.01403
     - -0.01403
     - 0.01192
     - ±0.05
     - %
     - extracted, signoff (trim bench)
   * - VREF error at 27 C after the two-temperature trim
     - against 1.024 V, read back by the procedure
     - -0.01068
     - -0.01068
     - 0.007236
     - ±0.05
     - %
     - extracted, signoff (trim bench)
   * - Temperature coefficient after the one-temperature trim
     - box method, -20 C to 85 C
     - 4.585
     - 6.744
     - 11.59
     - 18
     - ppm/C
     - extracted, signoff (trim bench)
   * - Temperature coefficient after the two-temperature trim
     - box method, -20 C to 85 C
     - 1.204
     - 1.337
     - 1.337
     - 2.5
     - ppm/C
     - extracted, signoff (trim bench)
   * - Zero-tilt slope code, distance from the nearer end of the range
     - unrounded code of the two-temperature trim
     - 43.83
     - 58.39
     - 58.39
     - 0 or more
     - codes
     - extracted, signoff (trim bench)
   * - Level code 0 against the mid code
     - whole circuit, mid slope code, 27 C
     - -8.195
     - -8.154
     - -8.14
     - -8 or lower
     - mV
     - extracted, signoff (trim bench)
   * - Level code 63 against the mid code
     - whole circuit, mid slope code, 27 C
     - 7.885
     - 7.899
     - 7.939
     - 7.75 or higher
     - mV
     - extracted, signoff (trim bench)
   * - Slope code steps
     - slope DAC alone, each of the 127 steps
     - 0.4328
     -
     - 0.4909
     - every step positive
     -
     - block, signoff (trim_slope_dac)
   * - Largest slope step
     - slope DAC alone, referred to VREF at the leg current of 27 C
     - 0.482
     - 0.4867
     - 0.4909
     - 0.5
     - mV
     - block, signoff (trim_slope_dac)
   * - Slope code 0 against the mid code
     - slope DAC alone, referred to VREF
     - -30.89
     - -30.62
     - -30.32
     - -29 or lower
     - mV
     - block, signoff (trim_slope_dac)
   * - Slope code 127 against the mid code
     - slope DAC alone, referred to VREF
     - 29.89
     - 30.18
     - 30.44
     - 29 or higher
     - mV
     - block, signoff (trim_slope_dac)
   * - Level code steps
     - level string and tree alone, each of the 63 steps
     - 0.255
     -
     - 0.2556
     - every step positive
     -
     - block, signoff (trim_level_string)
   * - Level code 0 against the mid code
     - level string and tree alone, at 1.024 V
     - -8.179
     - -8.17
     - -8.161
     - -8 or lower
     - mV
     - block, signoff (trim_level_string)
   * - Level code 63 against the mid code
     - level string and tree alone, at 1.024 V
     - 7.906
     - 7.915
     - 7.923
     - 7.75 or higher
     - mV
     - block, signoff (trim_level_string)
   * - Level shifter outputs from their reset rail
     - VDDD absent, and VDDD removed after a code that flips every shifter
     - 0.000086
     - 0.000116
     - 0.000152
     - 0.01
     - V
     - extracted, signoff (trim_off bench)
   * - VREF after VDDD is removed, against VDDD absent from power-up
     - a code that flips every shifter written, then VDDD removed
     - 0
     - 0
     - 0.004
     - 0.1
     - mV
     - extracted, signoff (trim_off bench)
   * - Supply current rise after VDDD is removed, against VDDD absent from power-up
     - a code that flips every shifter written, then VDDD removed
     - -0.0007
     - -0.0004
     - -0.0002
     - 0.5
     - uA
     - extracted, signoff (trim_off bench)

Supply current by block
~~~~~~~~~~~~~~~~~~~~~~~

From runs/datasheet_runs.md (schematic, no load). bgr_core and curv_rz draw their current through the other blocks. The trim's leaves are not in this table, and their current is given under Trim.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Block
     - tt, 1.024 V range (uA)
     - tt, 2.048 V range (uA)
     - fast_hot, 2.048 V range (uA)
   * - bgr_loads
     - 31.34
     - 31.34
     - 40.02
   * - bgr_amp
     - 34.10
     - 34.10
     - 42.86
   * - bgr_start
     - 0.04
     - 0.04
     - 0.05
   * - curv_bias
     - 5.04
     - 5.04
     - 5.75
   * - ref_buffer
     - 41.98
     - 43.90
     - 60.12
   * - all
     - 112.49
     - 114.41
     - 148.80

Transient response
~~~~~~~~~~~~~~~~~~

From runs/datasheet_runs.md (schematic, 100 pF on VREF). A 0.5 mA load step with a 100 ns edge moves VREF by about a third of its value before the buffer's class-AB stage takes the current, and VREF then recovers without ringing. A supply step disturbs VREF through the supply rejection near 1 MHz, which is about 12 dB.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Step at tt
     - Peak deviation, 1.024 V range
     - Settling to 0.1 %, 1.024 V range
     - Settling to 0.1 %, 2.048 V range
   * - 0.5 mA sourced, on
     - -317 mV
     - 2.8 us
     - 7.5 us
   * - 0.5 mA sourced, off
     - +232 mV
     - 3.7 us
     - 6.3 us
   * - 0.5 mA sunk, on
     - +376 mV
     - 5.0 us
     - 11.7 us
   * - 0.5 mA sunk, off
     - -334 mV
     - 6.3 us
     - 11.9 us
   * - VDD 3.0 V to 3.6 V in 1 us
     - +58.1 mV
     - 8.3 us
     - 8.8 us
   * - VDD 3.6 V to 3.0 V in 1 us
     - -48.2 mV
     - 8.6 us
     - 9.3 us

Load capacitance
~~~~~~~~~~~~~~~~

The buffer is compensated for the specification's 10 pF to 100 pF on VREF, where its phase margin is given by the buffer phase margin row. A larger capacitor directly on VREF adds a pole inside the buffer's loop, and the margin falls below 45 deg above 486 pF (fast_hot, 1.024 V range, no load). The 1.024 V range is the worse one, because its loop gain is twice that of the 2.048 V range. At 10 nF the margin is only 10.4 deg (runs/datasheet_runs.md).

A switched-capacitor load, such as an ADC's reference input, and any capacitor above the specified 100 pF must therefore not be placed directly on VREF. Placed behind a 1 kohm series resistor, with VREF itself on the buffer's side, a capacitor from 10 pF to 10 nF keeps a margin of at least 53.4 deg at the three corners on both ranges, no load. The capacitor then supplies the load's fast charge, and the resistor carries its average current, which lowers the voltage at the capacitor by 1 mV for each uA. The arrangement therefore suits loads of small average current. Other resistor values and the 0.5 mA loads were not run.

Untrimmed error by block
------------------------

The model gives the standard deviation of VREF at 27 C from the kit's mismatch parameters (npn13G2 area, rppd sheet resistance and width, MOS threshold and current factor), the design's unit counts and geometries, and its own sensitivities. It is 4.58 mV at tt with the core extracted (runs/model_runs.md), beside 4.516 mV from the 40-sample transistor run (runs/signoff_run.md). The trim takes this error out at 27 C. The bipolar groups dominate, because the kit draws one area for each npn13G2 instance with a sigma of 10 %, so matching comes only from the 64 instances of each group.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Block
     - Sigma of VREF (mV)
     - Share of variance
   * - core bipolars (Q1, Q2, Q3)
     - 4.471
     - 95.3 %
   * - core resistor ratios (R1, R2, RC)
     - 0.794
     - 3.0 %
   * - buffer input pair and its loads
     - 0.421
     - 0.8 %
   * - loads mirror
     - 0.388
     - 0.7 %
   * - curvature bias
     - 0.125
     - 0.1 %
   * - divider and tap ratios
     - 0.075
     - below 0.1 %
   * - core amplifier
     - below 0.001
     - below 0.1 %
   * - all
     - 4.579
     - 100 %

The model
---------

The model evaluates the Brokaw relation at each temperature,

    VBG = VBE1 + (R2/R1) (1 + IE1/IE2) dVBE + (R2/RC) (VBE1 - VBE3) + R2 I_trim,

with dVBE = VBE1 - VBE2 near VT ln 8 and I_trim the slope trim's current into e, a share of Q1's collector current set by the slope code. It then takes VCORE through the base divider, VTAP and VTRIM on the tap with the level trim's string, and VREF through the buffer. Its parameters come from block simulations at the same corner on the netlists that sign-off uses: VBE and base current of one Q1, Q2 and Q3 unit against collector current and temperature, the core's resistor strings, the collector current ratio that the loads hold, I_Z per volt of VTAP, each slope bit's current, each level tap's place on the string, and the buffer's gain and offset. At tt with the core extracted and at 27 C, VBE1 is 0.610 V, dVBE 55.0 mV, the PTAT term 0.380 V and the curvature term 0.38 mV, which gives VBG 0.991 V, VCORE 1.136 V and VREF 1.0221 V (runs/model_runs.md). The curvature term is small at 27 C by design and grows toward both ends of the range. The model's noise spectrum is composed from block .noise runs: each block alone at the whole circuit's operating point (the core, the tap with the level trim, the slope trim, the PMOS mirror, the amplifier, the curvature bias and the buffer), carried to VREF by the model's own sensitivities and summed in power. From 1 Hz to 1 kHz it is within 0.2 % of the transistors' .noise at every corner, and above that the two part, because the model's transfers are static (runs/model_runs.md). The model also gives VREF at any code, and it trims a population of the kit's mismatch draws by the procedures of caduceusref/trim.py (``python3 scripts/model_run.py --population``).

Curves
------

VREF against temperature at the three corners at the mid codes and after the two-temperature trim, core extracted with capacitance, drawn by scripts/trim_plot.py from scratch runs of the tc bench and from the trim bench's sweeps of ``make trim-samples`` at tt and slow_cold and a scratch run at fast_hot (runs/trim_samples.md):

.. image:: vref_trim.png

VREF against temperature at the three corners with the core extracted, model and transistors together, with their difference below (runs/model_runs.md):

.. image:: vref_vs_temperature.png

Output noise density, transistors on both ranges at tt (runs/datasheet_runs.md) and the model composed from block .noise runs with the core extracted (runs/model_runs.md):

.. image:: noise_density_model.png

Supply rejection against frequency on both ranges at the three corners (runs/datasheet_runs.md):

.. image:: psrr_vs_frequency.png

Buffer phase margin against the load capacitor on both ranges at the three corners, no load, with the capacitor directly on VREF and behind 1 kohm (runs/datasheet_runs.md):

.. image:: buffer_pm_vs_cload.png

Start-up on both ranges at slow_cold, the slowest corner, from a 10 us supply ramp (runs/datasheet_runs.md):

.. image:: startup.png

Layout of the core, 441 um by 247 um, with the divider and tap string at the left, the npn13G2 array and its dummy ring at the right, the trunks between them and the matched R1, R2 and RC string under the trunks (``make layout-picture``):

.. image:: bgr_core_layout.png

Limitations
-----------

The passives crossings, with resistors at one extreme and bipolars at the other, tilt the untrimmed curve in opposite directions, so no single untrimmed centring holds both under 40 ppm/C (runs/tc_crossings.md). The trim is the remedy. ``make trim-samples`` runs both procedures at the four passives crossings, where the two-temperature trim leaves 1.17 ppm/C to 1.94 ppm/C and the one-temperature trim 6.09 ppm/C to 14.95 ppm/C (runs/trim_samples.md, extracted).

The rows of signoff/caduceusref.toml take the core extracted with capacitance only, and its other ten leaves are not drawn yet, so those rows see neither the core's wiring resistance nor any wiring of the other leaves. The trim's leaves carry estimated wire loads in their netlists instead. The core's wiring resistance moves the temperature coefficient by -0.69 ppm/C to +0.81 ppm/C (runs/signoff_bgr_core.md against runs/signoff_run.md), and R2/R1, R2/RC and R2E/R1 by 0.029 % or less (runs/core_wiring.md). The extraction joins each bipolar group's 64 emitters at one point, the label of its net at the foot of its trunk, so it does not hold the array's emitter buses, which are drawn alike for Q1 and Q2. It also feeds the slope trim's current into e at that point, a line's length above the E port where the drawn current enters.
