Design review
=============

The plan of caduceusref was reviewed before any circuit was designed, and a second review of the same plan followed. The first cut of the circuit was then reviewed by running it off the three locked corners, inside the ranges that the specification allows. Each finding below is a failing case worked through the plan, with its severity, the change made, and the test or run that covers it. Figures in the status column come from the run that the column names. A finding whose run has not been made yet, or whose run misses the specification, is also listed in ``signoff/pending``.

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
     - sweep made over whole units, RC 39 units with R2 76 units (7.4 ppm/C at tt, 29.7 ppm/C worst, runs/signoff_run.md); the model, which solves Q3's current at each temperature, meets the transistors within 0.028 mV at every corner with the core extracted (runs/model_runs.md)
   * - R3
     - A start-up that pulls the PMOS gates down with VBG at 0 V holds the loop in a second state.
     - high
     - bgr_start lifts the clamp gate VCAS, and through the clamp replica VCORE, in the loop's own direction, until a copy of the core current beats a fixed 50 nA. The amplifier is biased from its own resistor, so it can drive VCORE before the core carries current.
     - startup bench, after a 10 us supply ramp and again after VCORE is held at 0 V with VDD up; startup_idle
     - 39.3 us or less, 51 nA or less, at every corner (runs/signoff_run.md)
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
     - built (``make stress``, runs/stress.md): 3.6 V VGS and VGB on the RANGE and start-up inverters, and 3.6 V VGB on the range-select switches, against the 3.3 V rating, as accepted and stated in the datasheet; VCE at most 0.94 V during start-up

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
     - 28.2 and 29.7 ppm/C at slow_cold and fast_hot, 7.4 ppm/C at tt. The passives crossings stay at 44.9 ppm/C after three attempts (listed)
   * - C4
     - R1, R2 and RC share no unit length, so they cannot be drawn as an interdigitated string.
     - high
     - One rppd unit of 311 ohm for R1 (22), R2 (76) and RC (39), one of 25 kohm for the base divider (3 over 21) and the tap (5 over 45). The matched string is drawn mirror-symmetric about an RC unit.
     - ``make rc-sweep`` over whole units; LVS of signoff/bgr_core.toml
     - closed: LVS match, drawn in layout/bgr_core.py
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
