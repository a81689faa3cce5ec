caduceusref datasheet
=====================

caduceusref is a buffered, curvature-corrected Brokaw bandgap voltage reference on IHP SG13G2. It gives 1.024 V, or 2.048 V with the RANGE pin high, to the ADC of a wearable EEG and ECG acquisition chip, where low-frequency noise and drift matter most. The core runs two npn13G2 groups of 64 units at a 1:8 emitter ratio with cascoded PMOS collector loads, and a third group of 64 units, biased at a temperature-independent current, cancels the T ln T bow of the base-emitter voltage. A class-AB buffer drives up to 100 pF and 0.5 mA either way. The reference is untrimmed, and every figure below is taken before trim.

Each figure names its source: the transistors with the core drawn and extracted with capacitance only and the other six leaves as schematics (extracted), the same with the core extracted with resistance and capacitance (extracted with resistance), the transistors on the schematic of all seven leaves, or the model of caduceusref/model.py. Each also names the record in runs/ of the run that made it. The corners are tt (3.3 V, 27 C), slow_cold (ss, 2.7 V, -20 C, wcs resistors, capacitors and bipolars) and fast_hot (ff, 3.6 V, 85 C, bcs). Minimum and maximum are taken over these three corners, and typical is tt.

Block diagram
-------------

::

    VDD ──┬────────────────┬──────────────────┬────────────────┬─────────────────┐
          │                │                  │                │                 │
      bgr_start        bgr_loads ─── d2 ──► bgr_amp         curv_bias        ref_buffer
      lifts vcas       PMOS mirror, vgp    folded cascode   OTA holds R_Z   PMOS input pair,
      until the core   NMOS clamps on      on its own       at vtap, sinks  class-AB output,
      runs             c1 c2 c3, vcas      resistor bias    I_Z from e3     gain 1 or 2 by RANGE
          │                │                  │                │                 │
          │            bgr_core ◄── vcore ────┘                │  curv_rz        │
          │            Q1 64 x Nx1, Q2 64 x Nx8, Q3 64 x Nx1 ◄─┘  R_Z            │
          │            R1, R2, RC, divider vcore to vbg, tap vcore to vtap ─────►┘──► VREF
    VSS ──┴──────────────────────────────────────────────────────────────────────────────

The error amplifier bgr_amp senses the collector current balance at d2 and drives vcore, from which the base divider sets vbg and the tap gives vtap near 1.024 V. The buffer follows vtap on the 1.024 V range and doubles it on the 2.048 V range. RANGE switches the buffer's inverting input between VREF and the midpoint of its feedback divider, where no current flows, so both gains are exact.

RANGE drives a Schmitt trigger in ref_buffer, followed by two inverters that drive the range-select switches. The trigger's input stacks and feedback devices are long, narrow sg13_hv devices, so RANGE held at any level between the rails adds at most 1.03 uA to the supply current. The thresholds lie between 0.386 VDD and 0.570 VDD at the three corners, with about 0.48 V of hysteresis, and a RANGE edge that takes 1 ms switches the range once. Each change of range draws a brief supply-current peak, up to 373 uA at fast_hot within 5 us before and 50 us after the switching point, while the decoder's edges pass and the buffer charges the load capacitor to the new value (runs/datasheet_runs.md). With RANGE held at half the supply from power-up, VREF settled on the 2.048 V range at all three corners, within the VREF rows' error band, and the supply current rose by less than 0.5 uA against the idd bench on that range (range_mid rows, runs/signoff_run.md).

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
   * - RANGE
     - digital input
     - low for 1.024 V, high for 2.048 V, CMOS levels on VDD, into a Schmitt trigger inside the IP
   * - VREF
     - analog output
     - 1.024 V or 2.048 V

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

The sg13_hv devices are rated for a 3.3 V supply (SG13G2 Process Specification, sections 2.4 and 2.5). At 3.6 V the RANGE Schmitt trigger, its inverters and the range-select switches in ref_buffer and the detector's inverters in bgr_start see the full supply as gate-source or gate-bulk voltage, which is over the 3.3 V rating (runs/stress.md). This is accepted as the top of the specification's supply range, which is 9 % above a 3.3 V rail. Every other device stays within its rating. The largest npn13G2 collector-emitter voltage is 0.95 V during start-up, against a 1.4 V rating. The dummies of the array have their collectors on VCORE and their bases on their emitters, so the collector-base junction holds their whole voltage, up to 2.16 V while VCORE overshoots in a start at slow_cold, against a 3.8 V rating (runs/stress.md).

Electrical characteristics
--------------------------

On the 1.024 V range with 100 pF and no load unless a condition says otherwise. The limit is the specification's where it sets one. Where a row spans several conditions, typical is the least favourable value at tt. Runs: ``signoff`` is runs/signoff_run.md (``signoff run signoff/caduceusref.toml``), ``model`` is runs/model_runs.md (``make model-runs``), ``wiring`` is runs/core_wiring.md (``make wiring``), ``sheet`` is runs/datasheet_runs.md (``make datasheet-runs``), ``core`` is runs/signoff_bgr_core.md (``signoff run signoff/bgr_core.toml``).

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
     - 1.01572
     - 1.02206
     - 1.02814
     -
     - V
     - extracted, signoff
   * - VREF error
     - both ranges, no load and 0.5 mA either way
     - -0.826
     - -0.201
     - 0.436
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
     - 2.24
     - 2.24
     - 32.54
     - 40
     - ppm/C
     - extracted, signoff
   * - Temperature coefficient with the core's wiring resistance
     - core extracted with resistance and capacitance
     - 2.61
     - 2.61
     - 32.19
     - 40
     - ppm/C
     - extracted with resistance, core
   * - Ratio error that the core's wiring makes
     - R2/R1 and R2/RC, core extracted with resistance
     - -0.002
     -
     - 0.026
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
     - 4.15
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
     - 8.67
     - 9.42
     - 10.32
     - 20
     - uVrms
     - extracted, signoff
   * - Output noise, 1 Hz to 1 kHz, 2.048 V range
     - .noise (stretch row)
     - 17.93
     - 19.42
     - 21.19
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
     - 56.7
     - 59.1
     - 60.6
     - 45
     - dB
     - extracted, signoff
   * - Supply rejection at 1 kHz
     - 2.048 V range
     - 50.8
     - 53.3
     - 54.9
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
     - 24.3
     - 31.0
     - 39.9
     - 200
     - us
     - extracted, signoff
   * - Restart to 0.1 % of final
     - after VCORE is held at 0 V with VDD up, both ranges
     - 15.2
     - 21.8
     - 25.2
     - 200
     - us
     - extracted, signoff
   * - VREF peak above its final value during start-up
     - 10 us supply ramp, 1.024 V range
     - 21.1
     - 33.3
     - 33.3
     -
     - %
     - extracted, signoff
   * - VREF peak above its final value during start-up
     - 10 us supply ramp, 2.048 V range
     - 3.57
     - 3.94
     - 4.05
     -
     - %
     - extracted, signoff
   * - VREF peak above its final value on restart
     - after VCORE is held at 0 V with VDD up, both ranges
     - 0
     - 0.64
     - 1.06
     -
     - %
     - extracted, signoff
   * - Start-up circuit current once running
     - both ranges
     - 22.9
     - 37.3
     - 51.2
     - 100
     - nA
     - extracted, signoff
   * - Buffer phase margin
     - 10 pF and 100 pF, no load and 0.5 mA either way, both ranges
     - 65.4
     - 66.9
     - 89.3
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
     - 0.82
     - 1.005
     - 1.040
     - 1.5 (own row)
     -
     - extracted, signoff
   * - Core and curvature loop phase margin
     - both loops
     - 61.6
     - 63.6
     - 70.8
     - 45
     - deg
     - extracted, signoff
   * - Supply current
     - no load, 1.024 V range
     - 82.7
     - 112.5
     - 146.6
     - 130 at tt
     - uA
     - extracted, signoff; schematic, sheet
   * - Supply current
     - no load, 2.048 V range
     - 84.3
     - 114.4
     - 148.8
     - 130 at tt
     - uA
     - extracted, signoff; schematic, sheet
   * - Supply current, RANGE held at VDD/2
     - through 1 kohm, no load
     - 84.5
     - 114.8
     - 149.3
     - 130 at tt
     - uA
     - extracted, signoff (range_mid rows)
   * - VREF error, RANGE held at VDD/2
     - from the nearer of 1.024 V and 2.048 V, no load
     - -0.809
     - -0.190
     - 0.404
     - ±2 (±0.5 at tt)
     - %
     - extracted, signoff (range_mid rows)
   * - Largest npn13G2 collector-emitter voltage
     - VDD 3.6 V, -20 C and 85 C
     - 0.67
     - 0.83
     - 0.84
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
     - bgr_core, 427 um by 246 um
     -
     - 105,310
     -
     -
     - um2
     - layout, core

Every row of the specification is met at the three corners. The output impedance row is the project's own: it holds the damping of the output device's loop through its gate, which the phase-margin probe of the buffer's main loop does not break, and a value near 1 means that the load capacitor sets the impedance at high frequency with no resonance. The two stretch rows, a temperature coefficient of at most 15 ppm/C at tt and at most 30 uVrms of noise on the 2.048 V range, are met with 2.24 ppm/C and 21.19 uVrms. Under mismatch, 20 samples at slow_cold and 20 at ss, 2.7 V, 85 C started within 38.0 us and restarted after a held core within 19.3 us on the 1.024 V range (runs/startup_mismatch.md), a run made on the core before its redraw with its 311 ohm unit and on the buffer before its Schmitt input, which has not been made again since. During a start-up from a 10 us supply ramp VREF rises past its final value before it settles, by up to 33.3 % on the 1.024 V range (1.363 V at tt) and 4.05 % on the 2.048 V range (runs/signoff_run.md). The specification sets no limit on this peak, and a circuit supplied from VREF must tolerate it.

Supply current by block
~~~~~~~~~~~~~~~~~~~~~~~

From runs/datasheet_runs.md (schematic, no load). bgr_core and curv_rz draw their current through the other blocks.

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

The buffer is compensated for the specification's 10 pF to 100 pF on VREF, where its phase margin is at least 65.4 deg. A larger capacitor directly on VREF adds a pole inside the buffer's loop, and the margin falls below 45 deg above 486 pF (fast_hot, 1.024 V range, no load). The 1.024 V range is the worse one, because its loop gain is twice that of the 2.048 V range. At 10 nF the margin is only 10.4 deg (runs/datasheet_runs.md).

A switched-capacitor load, such as an ADC's reference input, and any capacitor above the specified 100 pF must therefore not be placed directly on VREF. Placed behind a 1 kohm series resistor, with VREF itself on the buffer's side, a capacitor from 10 pF to 10 nF keeps a margin of at least 53.4 deg at the three corners on both ranges, no load. The capacitor then supplies the load's fast charge, and the resistor carries its average current, which lowers the voltage at the capacitor by 1 mV for each uA. The arrangement therefore suits loads of small average current. Other resistor values and the 0.5 mA loads were not run.

Untrimmed error by block
------------------------

The model gives the standard deviation of VREF at 27 C from the kit's mismatch parameters (npn13G2 area, rppd sheet resistance and width, MOS threshold and current factor), the design's unit counts and geometries, and its own sensitivities. It is 4.58 mV at tt with the core extracted, beside 4.15 mV from the 40-sample transistor run (runs/model_runs.md, runs/signoff_run.md). The bipolar groups dominate, because the kit draws one area for each npn13G2 instance with a sigma of 10 %, so matching comes only from the 64 instances of each group.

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

    VBG = VBE1 + (R2/R1) (1 + IE1/IE2) dVBE + (R2/RC) (VBE1 - VBE3),

with dVBE = VBE1 - VBE2 near VT ln 8, then the divider, the tap and the buffer. Its parameters come from block simulations at the same corner on the netlists that sign-off uses: VBE and base current of one Q1, Q2 and Q3 unit against collector current and temperature, the core's resistor strings, the collector current ratio that the loads hold, I_Z per volt of VTAP, and the buffer's gain and offset. At tt with the core extracted and at 27 C, VBE1 is 0.610 V, dVBE 55.0 mV, the PTAT term 0.380 V and the curvature term 0.38 mV, which gives VBG 0.991 V, VCORE 1.136 V and VREF 1.0221 V (runs/model_runs.md). The curvature term is small at 27 C by design and grows toward both ends of the range. The model's noise spectrum is composed from block .noise runs: each block alone at the whole circuit's operating point (the core, the tap, the PMOS mirror, the amplifier, the curvature bias and the buffer), carried to VREF by the model's own sensitivities and summed in power. From 1 Hz to 1 kHz it is within 0.2 % of the transistors' .noise at every corner, and above that the two part, because the model's transfers are static (runs/model_runs.md).

Curves
------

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

Layout of the core, 427 um by 246 um, with the divider and tap string at the left, the npn13G2 array and its dummy ring at the right, the trunks between them and the matched R1, R2 and RC string under the trunks (``make layout-picture``):

.. image:: bgr_core_layout.png

Limitations
-----------

The temperature coefficient at the passives crossings, with resistors at one extreme and bipolars at the other, reaches 48.1 ppm/C at the worse crossing with the netlist's centring (runs/tc_crossings.md), above the 40 ppm/C that the locked corners meet. The two crossings tilt the curve in opposite directions by about 88 ppm/C, so no single untrimmed centring holds both, and the best of three centrings gave 44.9 ppm/C with a shorter unit that the drawn string no longer uses. A one-temperature trim of R2 is the remedy, and the trim DAC is later work.

The rows of signoff/caduceusref.toml take the core extracted with capacitance only, and its other six leaves are not drawn yet, so those rows see neither the core's wiring resistance nor any wiring of the other leaves. The core's wiring resistance moves the temperature coefficient by 0.4 ppm/C or less (runs/signoff_bgr_core.md) and R2/R1 by 0.026 % (runs/core_wiring.md). The extraction joins each bipolar group's 64 emitters at one point, the label of its net at the foot of its trunk, so it does not hold the array's emitter buses, which are drawn alike for Q1 and Q2.
