Design notes
============

Each entry is a failure met while designing the first cut, with its cause and the fix. The runs were scratch runs of one bench at one corner unless a make target is named.

Core and its loop
-----------------

VTAP drifts more than VBG
   With an ideal loop the flat VBG was near 1.013 V, but VTAP kept a slope of about 20 ppm/C there. The base current of the 192 instances flows in RB1 and falls with temperature as beta rises. R2 is therefore set for a flat VTAP, not a flat VBG, by ``make rc-sweep``.

RC is 12 kohm rather than the sweep's flattest point
   ``make rc-sweep`` (runs/rc_sweep.md) gives 0.71 ppm/C at 8 kohm and 0.93 ppm/C at 12 kohm once R2 is retuned. R2 retuned for 8 kohm lowers VREF by about 1.5 %, and the tap divider's 25 kohm units are too coarse to bring it back, so 12 kohm with R2 at 23.8 kohm was kept (VREF -0.33 % at tt in the sign-off run).

The clamps never turn on from zero current
   The clamp gate VCAS was a replica diode fed from the mirror, so with the core off the clamps were off too, Q1 had no collector current and VGP never moved. The kick now lifts VCAS, which turns the clamps on and lifts VCORE through the replica diode.

A kick into VCORE alone could not start the core at -20 C
   The amplifier and its fold sources were biased from the core current, so at a fifth of the core current the amplifier could not source the divider load and Q3's current, and the loop stalled with the kick half on. Q3's collector moved to its own clamp from VDD, and the amplifier is biased from its own resistor (NBIAS).

The cascode gate sat too low
   A tenth-of-a-unit diode for VGPC put it 2.2 V below the supply. Cascode A left saturation, mirror A ran at a smaller VSD than mirror B, and D2 went to the rail. The diode is now a quarter unit, which puts VGPC about 0.4 V under VGP.

The core loop was unstable with its first Miller capacitor
   With 2.4 pF the loop crossed over at 605 kHz with -45 degrees of margin. About 50 pF of bias gate area sat on VGP and made a mirror pole near 300 kHz. The bias copies now hang on VBP, a copy of VGP, and the Miller capacitor was raised. It is 30 pF now, which gives 68 degrees or more at every corner in the sign-off run (runs/signoff_run.md).

Supply rejection of the core was 43 dB
   The second review's case S1 held on the transistors: D2 followed VGP and the Miller capacitor drew the ripple from the core. An equal capacitor from VGP to VSS cancelled it (89 dB), but during the 10 us supply ramp it held VGP 1 V down, so every PMOS copy ran hard and the start-up saw a running core that was not there. The amplifier's reference input is now DREF, two diode drops above VSS, so D2 stays put when the supply moves. With 43 pF of Miller capacitance the 2.048 V range still gave 44.1 dB at slow_cold, and 30 pF raised the crossover enough for 47.3 dB.

Start-up overshoot and relaxation
   With D2 far from its reference at power-up, the amplifier slewed VCORE up to 2 V to 3 V before the loop could answer, and D2 then coupled back through the Miller capacitor and crashed VCORE. The Miller capacitor now hangs on a follower of VCORE, which absorbs the capacitor's current. DREF was raised to about 1.95 V so that the collector clamps keep their headroom when VCORE overshoots, because with DREF at 1.3 V clamp 2 fell into triode and tied D2 to C2.

Start-up still rings at slow_cold
   The start-up bench's waveform at slow_cold on the 2.048 V range shows VCORE swinging between about 0.75 V and 1.7 V for the first 80 us before it settles, so the 98 us settling time of the sign-off run is set by that ringing, not by the loop's small-signal response. The same large-signal behaviour turns into a sustained oscillation slow and hot at 2.7 V (below).

Transient runs stopped with a timestep too small in Q1
   With 640 separate npn13G2 instances the transient stopped inside Q1 whenever the core swung hard during start-up. Q2 is now 64 instances of Nx = 8, which keeps the 1:8 emitter ratio and the count of matched instances of Q1 and Q3 (192 instances). Transient benches also hold the time step at 10 ns (startup) or 20 ns. By the budget's formula mismatch rises from about 3.4 mV to 4.0 mV in VBG, and the sign-off run gives 4.4 mV at VREF.

Operating points failed to converge
   Gmin and source stepping failed on the whole circuit, and the transient fallback landed in wrong states. ``make nodesets`` settles the circuit by a transient at each corner, unloaded and under each load on both ranges, and writes the states as ``.nodeset`` guesses (benches/nodeset.inc and benches/nodeset_load.inc). Every operating-point bench checks VREF against its target before it prints a figure.

Start-up fails slow and hot at 2.7 V
   ``make startup-crossings`` found the whole circuit failing at ss, 2.7 V and 85 C with wcs passives: VREF ends near 0.54 V. A longer look showed a relaxation oscillation of the core loop, VCORE swinging from 0.14 V to 1.59 V every 20 us, which a 43 pF Miller capacitor does not stop either. The start-up detector compares a copy of the PMOS mirror's current against 27 nA, and the mirror's gate capacitance keeps that copy above the threshold through each dip, so it never steps in. The case stays listed until the loop's large-signal behaviour there is mended.

Self-heating
   npn13G2 instances carry ``selft=0``. Each unit dissipates well under 1 uW, so self-heating is a few mK, and the thermal node stalls the model at zero current.

Core resistors and centring
---------------------------

R1, R2 and RC shared no unit
   The first cut gave each resistor its own length (R1 52.67 um, R2 184.22 um, RC 92.61 um), so they could not be drawn as one interdigitated string. They are now strings of one rppd unit (w 2 um, l 2.14 um, 311 ohm): R1 22 units, R2 76 and RC 39. The base divider and the tap are strings of a second unit of 25 kohm (l 193.2 um), with the tap at 5 over 45 units, so VTAP is exactly a tenth below VCORE. The nearest small common unit (1710 ohm, 4 : 14 : 7) moved R2 by +0.44 % and took slow_cold to 40.2 ppm/C, so the unit had to be small enough to centre the tilt.

The tilt was centred at tt
   With R2 retuned for a flat curve at tt, slow_cold rose by 34.4 ppm/C and fast_hot fell by 21.1 ppm/C. A saturation-current or resistor corner shifts VBE by a term proportional to absolute temperature, so each corner tilts the whole curve. R2 and RC are now chosen over whole units so that the two locked corners tilt equally and in opposite directions: 28.2 ppm/C at slow_cold and 29.7 ppm/C at fast_hot, with 7.4 ppm/C at tt (``make rc-sweep``, runs/rc_sweep.md). One unit of R2 moves every corner by about 18 ppm/C and one unit of RC by about 3 ppm/C, so RC is the fine control of the tilt.

The unit's length moves the tilt
   A 310 ohm unit at the same ratios as the 622 ohm unit tilted slow_cold about 5 ppm/C further than the ratio alone predicts (runs/tc_crossings.md, attempt 3 against attempts 1 and 2). The contacts, at -950 ppm/K against +170 ppm/K in the body, are a larger share of a short unit, so R1 and with it the PTAT current change their temperature coefficient against R_Z. The centring is therefore made with the unit that is drawn, never scaled from another.

The passives crossings miss 40 ppm/C
   With resistors at bcs and bipolars at wcs the curve rises, and with the reverse it falls. Three centrings were run (``make tc-crossings``, runs/tc_crossings.md): 48.1, 46.4 and 44.9 ppm/C at the worse crossing. In each the two crossings lie about 87 ppm/C apart, because both shifts are proportional to absolute temperature, so no untrimmed centring brings both under 40 ppm/C. A one-temperature trim of R2, with the trim DAC that is later work, is the remedy. The best figure, 44.9 ppm/C, stays on the pending list.

The 1:8 emitter ratio rests on the model's scaling of Nx
   Q2 is 64 instances of Nx = 8 rather than 512 single units, because 640 separate instances stopped transients. Each Q2 instance therefore draws one mismatch sample for eight emitters, and the ratio of 8 is exactly the kit model's scaling of Nx, which the layout reproduces only as far as the PCell's eight emitters match eight separate ones. An Nx = 8 unit is 19.65 um wide against 6.7 um for Q1 and Q3, so the array gives each group the same centroid with both widths and has dummies of each width at its edges.

Curvature bias and buffer
-------------------------

curv_bias held a state with no current
   The cascode of the reference branch first had its gate on the sensed node, which at 0 V turned the cascode off and held the loop dead. The gate is now on VTAP.

The curvature loop's margin from outside the leaf
   No breaker may sit in the leaf, so the curvature loop is measured as T = H/(1 - H) from an AC source in series with its VTAP input. On the block bench this read about 8 degrees above a Tian probe in a scratch copy, because the tap's 500 kohm and the OTA's two input paths are not an ideal input. The corepm bench says so in its log.

Buffer input well
   With the input pair's well on its source, the gate-to-well capacitance coupled the tail swing into the 500 kohm tap (49 degrees). With the well on VDD it coupled ripple into the divider midpoint (51 dB at gain 2). The well now follows the tail through 250 kohm of rppd and is held by 5.4 pF, which gives 63 degrees and more than 90 dB.

Measurement
-----------

Reversed kit resistors read positive
   ngspice 45 reports a reversed rppd's flicker power as positive and equal to a forward one's, so the noise post script's refusal of a negative contribution has nothing to catch on this simulator. The strict expected failure in tests/test_noise.py keeps the case, and the orientation rule is still kept in every netlist.

Device shares of noise
   ngspice 45 prints wrong device totals for the kit's compiled models. The noise post script sums each device's sources instead and checks the sum against the total.
