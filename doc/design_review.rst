Design review
=============

The plan of caduceusref was reviewed before any circuit was designed, and a second review of the same plan followed. Each finding below is a failing case worked through the plan, with its severity, the change made, and the test or run that covers it. Figures in the status column come from the run that the column names. A finding whose run has not been made yet, or whose run misses the specification, is also listed in ``signoff/pending``.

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
     - closed: VBG 0.994 V, VCORE 1.140 V at tt (tc bench in the sign-off run)
   * - R2
     - Q3 degenerates itself at a low I_Z, so the correction reaches only part of the bow and a simple model misses the transistors.
     - high
     - I_Z is 8 uA in 64 Q3 units, made as 2 uA through R_Z mirrored by 4 in curv_bias. RC and R2 are chosen by a sweep on the schematic.
     - ``make rc-sweep`` (runs/rc_sweep.md), with tc_ppm and I(Q3) at -20 C and 85 C; the model row
     - sweep made, RC 12 kohm with R2 retuned (0.96 ppm/C at tt in the sign-off run); model not built yet (listed)
   * - R3
     - A start-up that pulls the PMOS gates down with VBG at 0 V holds the loop in a second state.
     - high
     - bgr_start lifts the clamp gate VCAS, and through the clamp replica VCORE, in the loop's own direction, until a copy of the core current beats a fixed 50 nA. The amplifier is biased from its own resistor, so it can drive VCORE before the core carries current.
     - startup bench, after a 10 us supply ramp and again after VCORE is held at 0 V with VDD up; startup_idle
     - 98.4 us or less, 51 nA or less, at every corner (sign-off run)
   * - R4
     - Three high-impedance nodes and one capacitor at the amplifier output put the crossover past -180 degrees.
     - high
     - D2 is the dominant node through a Miller cap_cmim, driven from a follower of VCORE. The bias copies hang on VBP, a copy of VGP, so that their gate area is not a pole in the loop.
     - corepm (Tian probe at VCORE, and the curvature loop)
     - 68.1 degrees or more at every corner (sign-off run, runs/signoff_run.md)
   * - R5
     - The PMOS mirror's flicker noise reaches VBG with a gain of about 0.49 V per unit of ratio error.
     - high
     - Mirror devices of 2000 um2 (w 100 um, l 20 um) at gm/I near 6.
     - noise bench, which writes each device's share to its log
     - 10.3 uVrms or less at every corner (sign-off run)
   * - R6
     - The kit's r3_cmc model negates the flicker power of a resistor whose current enters terminal 2.
     - high
     - Every resistor is oriented with its current into terminal 1. The noise post script refuses a negative contribution.
     - noise bench; pytest of the noise code
     - orientation kept; on ngspice 45 the reversed case reads positive, so the refusal has nothing to catch (listed)
   * - R7
     - The saturation-current and rppd corners tilt VBG by up to 33 ppm/C at the passives crossing.
     - medium
     - Typical residual held low by the curvature sweep. A crossing that misses stays a listed case.
     - tc at hbt wcs with res bcs and the reverse, outside CI
     - not run yet (listed)
   * - R8
     - At 3.6 V the RANGE inverter puts the full supply across thick gate oxide rated for 3.3 V.
     - medium
     - Accepted as the top of the specification's supply range. Full-rail gate drive is kept to the RANGE inverters.
     - stress bench of the largest device voltages
     - not built yet (listed)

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
     - 47.3 dB or more on both ranges at every corner (sign-off run)
   * - S2
     - A 1 uA kick into VCORE stops at 0.4 V against the dividers, and a release at a fixed VBG leaves the core at a fraction of its current, where an amplifier biased from the core cannot carry the VCORE load.
     - high
     - Q3's collector moved from VCORE to its own clamp, which takes I_Z off VCORE. The amplifier is biased from its own resistor. The kick lifts VCAS until the core current is a fifth of its value, and the clamp replica's 3 uA carries most of the divider load.
     - startup bench at every corner; ``make startup-crossings`` at ff and -20 C
     - start-up met at every corner (sign-off run); at ff and -20 C it settles in 64 us or less at 2.7 V and 3.6 V (runs/startup_crossings.md)
