Design review
=============

The plan of caduceusref was reviewed before any circuit was designed, and a second review of the same plan followed. The first cut of the circuit was then reviewed by running it off the three locked corners, inside the ranges that the specification allows. Each finding below is a failing case worked through the plan, with its severity, the change made, and the test or run that covers it. Figures in the status column come from the run that the column names. A finding whose run has not been made yet, or whose run misses the specification, is also listed in ``signoff/pending``. runs/crossings.md and runs/startup_mismatch.md were made before the redraw of the core (case D1) and the Schmitt input of RANGE (case H1) and have not been made again since, so the statuses that cite them hold for the circuit before both. The statuses of the tables before the review of the trim plan cite the runs of the core before its recentring for the trim (R1, R2 and RC of 11, 38 and 18 units), and the rows that they name are judged again on the trimmed circuit in runs/signoff_run.md.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 18 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - With the kit's npn13G2 card the flat Brokaw base voltage is 1.00 V to 1.07 V, so a divider from it cannot reach 1.024 V.
     - high
     - The amplifier drives VCORE, and the base divider RB1, RB2 in bgr_core holds the bases at VBG. The tap hangs on VCORE. The divider carries about 2 uA, far above the base current.
     - tc bench prints ``vbg_27c`` and ``vcore_27c``; row vref_typical
     - closed: VBG 0.991 V, VCORE 1.136 V at tt (tc bench in runs/signoff_run.md)
   * - R2
     - Q3 degenerates itself at a low I_Z, so the correction reaches only part of the bow and a simple model misses the transistors.
     - high
     - I_Z is 8 uA in 64 Q3 units, made as 2 uA through R_Z mirrored by 4 in curv_bias. RC and R2 are chosen by a sweep on the schematic.
     - ``make rc-sweep`` (runs/rc_sweep.md), with tc_ppm and I(Q3) at -20 C and 85 C; the model row
     - sweep made over whole units of the 622 ohm unit that the drawn string takes (case D1), RC 18 units with R2 38 units (2.2 ppm/C at tt, 32.5 ppm/C worst, runs/rc_sweep.md and runs/signoff_run.md); the model, which solves Q3's current at each temperature, meets the transistors within 0.028 mV at every corner with the core extracted (runs/model_runs.md)
   * - R3
     - A start-up that pulls the PMOS gates down with VBG at 0 V holds the loop in a second state.
     - high
     - Until a copy of the core current beats a fixed 50 nA, bgr_start lifts the clamp gate VCAS, and through the clamp replica VCORE, and pulls d2 to VSS, so the amplifier drives VCORE up. The amplifier is biased from its own resistor.
     - startup bench, after a 10 us supply ramp and again from the zero-current state, VCORE at 0 V and d2 at VDD (row startup_zero_state); startup_idle
     - closed: start 38.5 us, restart 24.7 us, idle 51.2 nA at worst, every corner and range (runs/signoff_run.md)
   * - R4
     - Three high-impedance nodes and one capacitor at the amplifier output put the crossover past -180 degrees.
     - high
     - D2 is the dominant node through a Miller cap_cmim, driven from a follower of VCORE. The bias copies hang on VBP, a copy of VGP, so that their gate area is not a pole in the loop.
     - corepm (Tian probe at VCORE, and the curvature loop)
     - 61.7 degrees or more at every corner with the 20 pF Miller capacitor (runs/signoff_run.md)
   * - R5
     - The PMOS mirror's flicker noise reaches VBG with a gain of about 0.49 V per unit of ratio error.
     - high
     - Mirror devices of 2000 um2 (w 100 um, l 20 um) at gm/I near 6.
     - noise bench, which writes each device's share to its log
     - 10.3 uVrms or less at every corner (runs/signoff_run.md)
   * - R6
     - The kit's r3_cmc model negates the flicker power of a resistor whose current enters terminal 2.
     - high
     - Every resistor is oriented with its current into terminal 1. The noise post script refuses a negative contribution.
     - noise bench; pytest of the noise code
     - orientation kept; on ngspice 45 a reversed rppd reads like a forward one, and the test expects that (case C9 below)
   * - R7
     - The saturation-current and rppd corners tilt VBG by up to 33 ppm/C at the passives crossing.
     - medium
     - Typical residual held low by the curvature sweep. A crossing that misses stays a listed case.
     - tc at hbt wcs with res bcs and the reverse, outside CI
     - run: 44.9 ppm/C at the worse passives crossing after three centrings (runs/tc_crossings.md), listed as out of reach without trim
   * - R8
     - At 3.6 V the RANGE inverter puts the full supply across thick gate oxide rated for 3.3 V.
     - medium
     - Accepted as the top of the specification's supply range. Full-rail gate drive is kept to the RANGE inverters.
     - stress bench of the largest device voltages
     - built (``make stress``, runs/stress.md): 3.6 V VGS and VGB on the RANGE Schmitt trigger, the RANGE and start-up inverters and the range-select switches, against the 3.3 V rating, as accepted and stated in the datasheet; VCE at most 0.95 V during start-up, and the dummies' collector-base voltage at most 2.16 V against 3.8 V

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 18 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - S1
     - The Miller capacitor at D2 sees supply ripple, because D2 follows the PMOS diode node D1. Its ripple current must come from the core as an imbalance, so rejection at 1 kHz is about 29 dB on the 1.024 V range and 23 dB on the 2.048 V range at a 25 kHz crossover.
     - high
     - Confirmed on the transistors (42.6 dB on the 1.024 V range before the fix). An equal capacitor from D1 to VSS cancelled the ripple but held VGP down during the supply ramp and drove D2 and VCORE far past their settled values. The amplifier's reference input is instead DREF, two diode drops above VSS, so D2 no longer follows the supply.
     - psrr bench, both ranges, every corner
     - 50.9 dB or more on both ranges at every corner (runs/signoff_run.md), after the repairs of case C6 and with the damping capacitor of case C11
   * - S2
     - A 1 uA kick into VCORE stops at 0.4 V against the dividers, and a release at a fixed VBG leaves the core at a fraction of its current, where an amplifier biased from the core cannot carry the VCORE load.
     - high
     - Q3's collector moved from VCORE to its own clamp, which takes I_Z off VCORE. The amplifier is biased from its own resistor. The kick lifts VCAS until the core current is a fifth of its value, and the clamp replica's 3 uA carries most of the divider load.
     - startup bench at every corner; ``make crossings``
     - start-up met at every corner and crossing (runs/signoff_run.md, runs/crossings.md)

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 18 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - C1
     - At ss, 2.7 V, 85 C with wcs passives the core loop falls into a limit cycle (VCORE from 0.14 V to 1.55 V every 2.2 us, start-up off), because the Miller capacitor's follower can sink only its 5 uA bias.
     - high
     - Class-AB follower under the Miller capacitor, 3.8 uA in all, which pulls either way at tens of uA. The supply current stays within its limit.
     - rows startup_ss_85c_2v7 and core_pm_ss_85c_2v7 of signoff/caduceusref.toml; ``make startup-mismatch``
     - closed: start-up 30.8 us and core margin 64.0 degrees there (runs/signoff_run.md); under 20 mismatch samples at each of slow_cold and ss, 2.7 V, 85 C every start and restart settles in time (runs/startup_mismatch.md)
   * - C2
     - Off the locked corners the operating point fails (ss, 2.7 V, 85 C) or lands at VREF = 0.951 V (ss, 3.6 V, -20 C), because the nodeset tables were chosen by VDD alone.
     - high
     - Every operating-point bench settles the circuit by a transient from the supply ramp in its own run, sets its ``.nodeset`` parameters from the last point and solves an ordinary operating point. The tables and their generator are gone.
     - ``make crossings``, every operating-point bench at every crossing
     - closed: every operating-point bench reaches the settled start-up's state at all nine crossings (runs/crossings.md)
   * - C3
     - The temperature coefficient was centred at tt: +34.4 ppm/C at slow_cold, -21.1 ppm/C at fast_hot, and 50.4 ppm/C at the passives crossing.
     - high
     - R2 and RC are chosen over whole units so that slow_cold and fast_hot tilt equally. A one-temperature trim of R2 is the remedy for the passives crossings and is later work.
     - ``make rc-sweep`` (runs/rc_sweep.md); ``make tc-crossings`` (runs/tc_crossings.md); tc rows of both configurations
     - 32.5 and 23.7 ppm/C at slow_cold and fast_hot, 2.2 ppm/C at tt, on the even counts that the drawn string of case D1 takes (R2/RC 38/18; 38/19 would give 29.9 ppm/C worst but cannot be drawn about R1). The passives crossings stay out of reach, 48.1 ppm/C with this centring and 44.9 ppm/C at best over three attempts (listed)
   * - C4
     - R1, R2 and RC share no unit length, so they cannot be drawn as an interdigitated string.
     - high
     - One rppd unit of 311 ohm for R1 (22), R2 (76) and RC (39), one of 25 kohm for the base divider (3 over 21) and the tap (5 over 45). The matched string is drawn mirror-symmetric about an RC unit.
     - ``make rc-sweep`` over whole units; LVS of signoff/bgr_core.toml
     - closed, and the unit then lengthened to 622 ohm (R1 11, R2 38, RC 18) by case D1: LVS match, drawn in layout/bgr_core.py
   * - C5
     - The clamp replica's cascode is in triode at ss, 2.7 V, 85 C (vds 0.103 V against vdsat 0.161 V).
     - medium
     - The cascode is removed and the replica source drives VCAS directly.
     - saturation margin of every analog device in ``make crossings``
     - closed: the least margin at any crossing is 0.083 V, in the amplifier's level-shift sink at ss, 3.6 V, -20 C (runs/crossings.md)
   * - C6
     - Supply rejection keeps 1.2 dB of margin (46.2 dB at ss, 2.7 V, 85 C on the 2.048 V range), through DREF, which follows the supply, and the Miller capacitor.
     - medium
     - Class-AB follower and a 20 pF Miller capacitor. The DREF path is reduced, not removed.
     - psrr rows; ``make crossings``
     - 50.9 dB or more at the locked corners (runs/signoff_run.md) and 50.3 dB or more at the crossings (runs/crossings.md), with the damping capacitor of case C11
   * - C7
     - The curvature loop's margin is printed from H/(1 - H), about 8 degrees above a Tian probe.
     - medium
     - R_Z in its own leaf, curv_rz. The OTA's sense gate and its output to R_Z are separate ports of curv_bias, and corepm breaks the loop there with double injection and prints only that figure.
     - core_pm rows
     - 61.7 degrees or more at every corner (runs/signoff_run.md)
   * - C8
     - Q1 and Q3 are Nx = 1 units and Q2 is Nx = 8, which differ in width (6.7 um against 19.65 um).
     - medium
     - Rows of four Q1, four Q3 and four Q2 mirrored about both centre lines, so every group shares the array's centre. Each row ends in Nx = 1 dummies, and the dummy rows repeat the next row's pattern, so both widths have dummies. The 1:8 ratio rests on the model's scaling of Nx (design notes).
     - layout/README.md; LVS of signoff/bgr_core.toml; the planted layout fault
     - closed: LVS match, fault caught by LVS
   * - C9
     - rppd's flicker power does not depend on the direction of its current in ngspice 45.
     - low
     - The reversed-resistor test expects equal contributions, and the refusal of a negative contribution keeps its own garbled-input cases.
     - tests/test_spiceio.py, tests/test_noise.py
     - closed
   * - C10
     - The start-up crossings script judged settling against VREF at its own end time, 200 us.
     - low
     - The startup bench judges each start against VREF about 400 us after it began, and the crossings script requires two readings of the settled state to agree.
     - startup rows; ``make crossings``
     - closed
   * - C11
     - A 0.5 mA load step with 100 pF on VREF rings near 3.7 MHz for several microseconds, between 0.76 V and 1.18 V at tt. While the buffer sources 0.5 mA, the output impedance peaks at 7.2 times the load capacitor's impedance. A capacitor from VREF to gate_p damps it, so the resonance lies in a local loop through the output PMOS's gate. The buffer_pm probe breaks only the main loop, so it read 78 degrees at tt there.
     - high
     - 1 pF of cap_cmim from VREF to gate_p.
     - row buffer_z_peaking (bufz bench, at most 1.5 at every corner, both ranges, both loads and three load currents); ``make crossings``; load steps in ``make datasheet-runs``
     - closed: the ratio is 1.04 or less at every corner, load and range (runs/signoff_run.md) and at every crossing (runs/crossings.md), and the load steps recover without ringing (runs/datasheet_runs.md). Supply rejection near 1 MHz fell to 12 dB, stated in the datasheet

Review of the drawn core
------------------------

The drawn core, its extraction, the model code and the records were read, and cases that no bench ran were run. The findings below carry the same columns as the tables above.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 18 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - D1
     - The matched string's wiring added about 8 % to R1, R2 and RC, unevenly: single vias and 0.4 um Metal2 links of every length between interleaved units of 311 ohm, R1 across the whole string and R2 back to VSS through 426 um of Metal2. R2/R1 fell by about 1 %, and tc on the core extracted with its resistance read 34.9, 2.4 and 59.5 ppm/C at tt, slow_cold and fast_hot, so fast_hot missed 40 ppm/C.
     - high
     - A 622 ohm unit (l 4.54 um, contacts a twentieth of it) in mirrored blocks: half of R2, half of RC, R1 whole at the centre, half of RC, half of R2. Neighbouring units share one short Metal1 strap, the same on every unit, so the wiring scales with the unit count. Group ends and the two links between halves are on via arrays and 3 um metal, node e is one Metal1 plate, e and e2 arrive by mirrored lines beside R1, and R2 returns at the core's VSS port. R2 and RC are even for the layout, so the core was centred again on the schematic: R1, R2 and RC are 11, 38 and 18 units.
     - tc row of signoff/bgr_core.toml on the extraction with resistance; ``make wiring`` (runs/core_wiring.md), which fails when R2/R1 or R2/RC moves by 0.05 % and runs in CI; ``make rc-sweep`` (runs/rc_sweep.md)
     - closed: the wiring moves R2/R1 by +0.026 % and R2/RC by -0.002 % (runs/core_wiring.md); tc with the wiring's resistance is 2.61, 32.19 and 24.09 ppm/C at tt, slow_cold and fast_hot (runs/signoff_bgr_core.md), within 0.4 ppm/C of 2.24, 32.54 and 23.70 with capacitance only (runs/signoff_run.md); the centring over even counts is in runs/rc_sweep.md
   * - D2
     - signoff's extraction drops instance parameters, so the extracted core ran with self-heating on and stopped at fast_hot, and the extracted core's tc and every row of signoff/caduceusref.toml were judged on the schematic or by stand-ins.
     - high
     - ``make extracted`` runs ``signoff extract`` and puts ``selft=0`` back on every npn13G2 (caduceusref/extraction.py), and both configurations take that file through their ``extracted`` key: signoff/bgr_core.toml with resistance and capacitance, signoff/caduceusref.toml with capacitance only. A fault's build remakes it in its copy. The stand-ins ``make extracted-tc`` and ``make model-extracted`` are retired.
     - tests/test_extraction.py (a line given selft=0, a line that has it, a continued line, a file with no npn13G2, which fails); pex of both configurations; every row of signoff/caduceusref.toml
     - closed: signoff/bgr_core.toml reads SIGNOFF PASS (runs/signoff_bgr_core.md) and every locked row of signoff/caduceusref.toml is met with the core extracted (runs/signoff_run.md); no tool row is left in signoff/pending
   * - D3
     - The dummies kept every layer of the npn13G2 but EmWind, the layer that sets the emitter area that dummies protect, and carried a solid Metal1 plate where active units have straps.
     - medium
     - Every dummy is the kit's full npn13G2 with an active unit's straps, pads and stubs, its collector on VCORE and its base and emitter on VSS, and the schematic holds them with ``selft=0``. The nx=8 dummies are written in the schematic as the eight single emitters that the extraction finds, because the nx=8 model with every other terminal on VSS gave no operating point at fast_hot.
     - LVS of both configurations; the planted layout fault tests/faults/dummy_collectors_on_vss.patch, which LVS catches; tc on the schematic with and without dummies
     - closed: LVS matches 52 nx=1 and 8 nx=8 full dummies; fast_hot gave 23.70 ppm/C on the schematic with the dummies as eight single emitters and without dummies alike (scratch runs of the tc bench, design notes)
   * - D4
     - C1 and C2 saw different neighbours: the bus order VBG, e, C1, C3, E3, e2, C2 left C2 outermost, 2.5 um from the next row's VBG bus, so VBG coupled 57 fF into C2 and 7 fF into C1, and e 172 fF into C1 against e2 229 fF into C2.
     - medium
     - The row buses are C1, e, E3, VBG, C3, e2, C2, so C1 and C2, and e and e2, sit in mirrored places, and a VSS shield runs on every row boundary. The channel holds VSS beside C1 and the VSS ring beside C2.
     - coupling table in runs/core_wiring.md (``make wiring``); corepm and psrr rows on the extracted core
     - closed: VBG now couples 8.5 fF into C1 and 11.6 fF into C2, and e 221 fF into C1 against e2 265 fF into C2, the rest of that difference from the collector pads above every device, so C1's stubs cross the e bus and C2's are short (runs/core_wiring.md); supply rejection 50.8 dB and core margin 61.6 degrees or more on the extracted core (runs/signoff_run.md)
   * - D5
     - The array's ring reached VSS only through about 260 um of the string's Metal1 tie strip, the divider string was tied only at its two ends, 193 um apart, and the array's Metal5 trunks crossed five matched units.
     - low
     - A Metal5 ring over the array's ties meets the VSS trunk through the shield of every row boundary and reaches down to the ties there. The divider is tied on all four sides, and is now one serpentine of strapped units tapped where its groups meet, with no link beside another. The trunks end above the matched string.
     - DRC and LVS of signoff/bgr_core.toml; ``make kitrules`` in CI
     - closed: DRC clean, LVS match, LU.b and the wide-metal spacing met (make kitrules)
   * - A1
     - The model's noise was the transistor circuit: a .noise run of the whole reference up to the tap plus the buffer, so it equalled the noise bench to four digits.
     - medium
     - Each block's own noise comes from a block-level .noise run at the whole circuit's operating point (core, tap, mirror, amplifier with its Miller current, curvature bias, buffer), taken through the model's own transfer to VREF and summed in power. The record sets it beside the transistors' .noise with each block's share.
     - tests/test_noise_model.py (known block densities and transfers, garbled or missing block files, a doubled transfer); ``make model-runs`` (runs/model_runs.md)
     - closed: 9.41 uVrms composed against 9.42 uVrms on the transistors at tt, within 0.2 % at every corner and range, each block's share given (runs/model_runs.md)
   * - A2
     - scripts/crossings.py counted a figure that failed to parse as printed, and NaN passed both comparisons.
     - medium
     - A garbled figure is read as NaN, and NaN or a missing figure fails.
     - tests/test_stress.py (a garbled value, NaN, a missing figure)
     - closed
   * - A3
     - caduceusref/mismatch.py held code that the model never called, with a typed-in 0.49 V per unit of mirror ratio whose only test compared it with itself.
     - low
     - The unused code and its tests are removed, and every sensitivity comes from the model.
     - tests/test_mismatch.py
     - closed
   * - A4
     - The mismatch budget said to be at 27 C was taken at 25 C, the nearest point of a 5 C grid.
     - low
     - The model bench runs on a 1 C grid, so 27 C and each corner's temperature are points of it.
     - model row; runs/model_runs.md
     - closed
   * - A5
     - signoff/pending said that the extraction writes every npn13G2 as nx=1, and the README named runs/model_extracted.md, which CI wrote to build/.
     - low
     - Both went with the stand-ins of case D2. Every figure from an extracted core now says whether the extraction held capacitance only or resistance and capacitance.
     - README and datasheet tables
     - closed
   * - H1
     - With RANGE held at VDD/2 the supply current was 186.5 uA at tt and 254.6 uA at fast_hot, and the decoder switched near 1.55 V with no hysteresis, so a floating or slow RANGE took the reference over its supply-current limit.
     - medium
     - RANGE enters ref_buffer through a Schmitt trigger on long devices, which bounds the current through its stacks to about 1 uA at any level and switches with hysteresis.
     - rows supply_current_range_mid, vref_range_mid_typical and vref_range_mid of signoff/caduceusref.toml (range_mid bench, RANGE at VDD/2 through 1 kohm); the RANGE input's thresholds in ``make datasheet-runs``
     - closed: with RANGE at VDD/2 the supply current is 114.8 uA at tt (84.5 and 149.3 uA at slow_cold and fast_hot) against 186.5 and 254.6 uA before, and VREF settles on one of its values within -0.81 % to +0.40 % (runs/signoff_run.md); the thresholds lie between 0.386 VDD and 0.570 VDD with 470 mV to 496 mV of hysteresis, and a slow ramp adds at most 1.03 uA (runs/datasheet_runs.md)
   * - H2
     - The datasheet advised a decoupling capacitor at VREF for a switched-capacitor load, but the buffer's phase margin is 34 degrees with 1 nF and 11 degrees with 10 nF.
     - medium
     - The datasheet gives the phase margin against the load capacitor from 10 pF to 10 nF at the three corners as a curve, and its advice and load range follow that curve.
     - ``make datasheet-runs`` (runs/datasheet_runs.md) and its figure in the datasheet
     - closed: with the capacitor directly on VREF the margin falls below 45 degrees above 486 pF at fast_hot on the 1.024 V range (1670 pF on the 2.048 V range) and is 10.4 degrees at 10 nF; behind 1 kohm it is 53.4 degrees or more from 10 pF to 10 nF at every corner and range (runs/datasheet_runs.md, schematic). The datasheet states the specified 10 pF to 100 pF directly on VREF, and 10 pF to 10 nF behind 1 kohm with no dc load
   * - H3
     - No bench measured how far VREF overshoots during start-up; a 10 us start at tt peaked near 1.34 V on the 1.024 V range.
     - low
     - The startup bench prints the peak above the settled value for each start, at every corner and range, and the datasheet gives it.
     - startup bench (figure printed, no limit in the specification)
     - closed: on the 1.024 V range the start peaks 21 % to 33 % above its final value, 33.3 % at tt, and 3.0 % to 4.0 % on the 2.048 V range; a restart peaks at 1.1 % or less (startup bench, runs/signoff_run.md)

Review of the trim and logic plan
---------------------------------

The plan's sections on the trim and on the trim register were reviewed before design, with the built netlists and the records, after a run of the built core with an ideal PTAT trim source had shown that a slope trim alone leaves up to 10 ppm/C from a one-temperature trim. The findings below carry the same columns as the tables above. The trim register's logic is not built yet, so the findings on it are open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 18 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - T1
     - With VDD up and VDDD at 0 V nothing sets a static level shifter. A slope MSB with both outputs high would send its 1.28 uA to neither node e nor the dump and drop VREF by about 28 mV, a mid-rail output would draw crowbar current, and a level pair with both devices on would short two taps. A skewed latch covers power-up only, not VDDD removed from a trimmed part.
     - high
     - vddd_ok, a detector on VDD, holds FORCE high while VDDD is below about 0.6 V, and FORCE pulls one side of every latch in trim_ls to its reset value (slope 1000000, level 100000). Its pull-up needs no bias from the core, and a capacitor from VDD lifts its node with the supply, so FORCE holds the reset code from about 1 V of the supply ramp (design notes).
     - rows vddd_off_shifters, vddd_off_vref and vddd_off_supply (benches/trim_off.sp: VDDD absent through start-up, then VDDD applied with a code that flips every shifter, then VDDD removed) at the three corners; benches/blocks/trim_ls.sp at the three corners, with a code pin held high without VDDD
     - trim_off at the three corners (scratch run of the bench): every shifter within 0.15 mV of its reset rail, VREF after removal within 8 uV of VREF with VDDD absent, no rise of the supply current; block bench: every shifter at its reset value with VDDD absent, after removal and with a pin held high, FORCE released at 0.66 V to 0.81 V of VDDD, 41 nA to 66 nA with VDDD on and under 2 nA without
   * - T2
     - The one-temperature figure of 12 ppm/C holds at the corners but not for the population: a part whose zero-tilt output V0 sits 2 sigma low at slow_cold trims to 13 ppm/C, and samples at tt alone would not show it.
     - medium
     - The one-temperature row is 18 ppm/C, the samples run at slow_cold as well as tt, and the model gives the trimmed population corner by corner.
     - row trim_one_temp_tc; ``make trim-samples`` (runs/trim_samples.md); the model's population (``scripts/model_run.py --population``)
     - row met at the three corners in runs/signoff_run.md; the samples and the population are listed in signoff/pending where not yet made
   * - T3
     - A trim search at two temperatures with two sweeps costs about 90 s a case, so three corners and ten samples add about 19 CPU-minutes, and a whole-circuit code sweep for monotonicity 10 minutes a corner.
     - medium
     - CI runs the trim bench at the three corners only; the samples and crossings are a make target; monotonicity is checked on the DAC and the level string alone, every code, about 40 s a corner.
     - CPU time of CI in runs/signoff_run.md; rows slope_monotonic, slope_step, level_monotonic
     - the trim bench took 158 s at tt (scratch run of the bench); CI time in runs/signoff_run.md
   * - T4
     - Recentred for a mid-scale current, each per cent of IE2 moves VREF less, so 7 bits at 0.25 % of the leg reach only +15.75 % of a needed +-16.1 %; whole units of R2 force the mid current, and one unit of R2 moves the untrimmed tilt by about 9 ppm/C.
     - medium
     - R2 is 35 units and RC 16 (RC now even for the drawn string, R2 odd with its extra unit on one side), and the mid code sends 0.171 of a leg's current into node e, so the mid code is the untrimmed design; the range and step are stated at VREF.
     - rows slope_range_low, slope_range_high, slope_step and every locked row at the mid code
     - slope range -30.6 mV to +30.2 mV and largest step 0.487 mV at tt on the DAC alone (trim_slope_dac); untrimmed tc 6.7 ppm/C at tt (tc bench, scratch run)
   * - T5
     - A level range of at least +-8 mV with 6 bits and a step of at most 0.25 mV is impossible, because 32 steps down and 31 up give -8 mV and +7.75 mV.
     - low
     - The range is at least -8 mV to +7.75 mV. That range and a step of at most 0.25 mV can only both hold where VREF is exactly 1.024 V, because the level step is a fixed share of VREF, so the string is sized for the range with a step of 0.2553 mV, and the step's 2 % excess over 0.25 mV is listed in signoff/pending.
     - rows level_range_low, level_range_high, level_monotonic on the string alone, and trim_level_low, trim_level_high on the whole circuit
     - range -8.17 mV to +7.92 mV on the string alone at tt, -8.15 mV to +7.90 mV on the whole circuit at tt (trim bench, scratch run); step listed in signoff/pending

Review of the redrawn core
--------------------------

The redrawn core and its sign-off were reviewed by running CI in a clean clone, the whole reference with the core extracted with resistance at tt and fast_hot, a set of transients that no bench ran, and the start-up bench at three time steps.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 18 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - V1
     - CI took 31 minutes on 8 cores and about 177 CPU-minutes before any trim bench. The start-up bench's 10 ns step made each run about 342 s where 100 ns gave the same figures in 50 s, and bufpm and bufz settled the same 36 points twice.
     - high
     - Each long transient keeps the coarsest step that holds its figures within 0.5 us and 0.5 % of the finest (runs/transient_steps.md), the buffer's phase margin and output impedance come from one deck a point (bufpm), and the settling transient of the operating-point benches runs at the step that the same record chose.
     - ``make step-compare`` (runs/transient_steps.md); CI's wall and CPU time
     - steps chosen (runs/transient_steps.md), each start-up run about a tenth of its former time; the clean-clone CI run of commit d51a0e3, with every trim bench, took 30:13 on 8 cores and 174.5 CPU-minutes, so neither target is met (listed in signoff/pending as ci_cost)
   * - V2
     - runs/crossings.md and runs/startup_mismatch.md were made before the redraw and the Schmitt input of RANGE, so no record shows the crossings or start-up under mismatch of the circuit that is signed off.
     - medium
     - Both are to be made again on the trimmed circuit at its mid codes with the core extracted.
     - ``make crossings``, ``make startup-mismatch``
     - open, listed in signoff/pending
   * - V3
     - The KLU switch stood in six decks and the stress generator.
     - low
     - One include, benches/klu.inc, which the transient decks, the settling include and the stress generator share; noise decks leave it out.
     - every transient bench
     - closed
   * - V4
     - ``make sim`` on a fresh clone printed nothing for 20.7 minutes and headed its table "transistors, schematic" although the core in it is the extraction.
     - low
     - Each bench's rows are printed as it finishes, with its place in the list, under a heading that says the core is extracted with capacitance and the other leaves are transistor schematics, at the mid trim code.
     - ``make sim``
     - closed
