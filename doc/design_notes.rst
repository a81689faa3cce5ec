Design notes
============

Each entry is a failure met while designing, with its cause and the fix. The runs were scratch runs of one bench at one corner unless a make target or a record in runs/ is named.

Core and its loop
-----------------

VTAP drifts more than VBG
   With an ideal loop the flat VBG was near 1.013 V, but VTAP kept a slope of about 20 ppm/C there. The base current of the 192 instances flows in RB1 and falls with temperature as beta rises. R2 is therefore set for a flat VTAP, not a flat VBG, by ``make rc-sweep``.

The clamps never turn on from zero current
   The clamp gate VCAS was a replica diode fed from the mirror, so with the core off the clamps were off too, Q1 had no collector current and VGP never moved. The kick now lifts VCAS, which turns the clamps on and lifts VCORE through the replica diode.

A kick into VCORE alone could not start the core at -20 C
   The amplifier and its fold sources were biased from the core current, so at a fifth of the core current the amplifier could not source the divider load and Q3's current, and the loop stalled with the kick half on. Q3's collector moved to its own clamp from VDD, and the amplifier is biased from its own resistor (NBIAS).

The zero-current state was stable with the kick fully on
   With no collector current nothing pulled d2 down, so the leakage of the PMOS mirror took it to VDD. The amplifier's input device on d2 then took its whole 8 uA tail, so its output mirror sank about 8 uA more from VCORE than the output cascode gave, more than the kick (about 3 uA) pushed through the clamp replica, so the core stayed off with the kick fully on. A supply ramp begins with d2 at 0 V, and the restart of the startup bench held VCORE alone, so no bench took d2 to the rail with the core off. The operating point that fell to the zero-current state without the DAC's guesses (below) was likely this state. The restart now holds d2 at VDD as well as VCORE at 0 V and is judged against VREF before the hold (row startup_zero_state). On the circuit before the fix VREF was 0.057 V 270 us after the release, and the start-up circuit drew 4.62 uA, at tt on the 1.024 V range. bgr_start now pulls d2 to VSS through a long NMOS gated by the detector's run_b, so the amplifier drives VCORE up until the core carries a fifth of its current, and the device is off once the core runs. The restart then took 16.3 us to 24.7 us at the three corners on both ranges, and the idle current was unchanged. A plain operating point of the whole circuit with no guesses no longer finds a solution at tt: gmin and source stepping fail, and the transient operating point stopped on a time step with the schematic core and had not finished in 10 minutes with the extracted one.

The cascode gate sat too low
   A tenth-of-a-unit diode for VGPC put it 2.2 V below the supply. Cascode A left saturation, mirror A ran at a smaller VSD than mirror B, and D2 went to the rail. The diode is now a quarter unit, which puts VGPC about 0.4 V under VGP.

The core loop was unstable with its first Miller capacitor
   With 2.4 pF the loop crossed over at 605 kHz with -45 degrees of margin. About 50 pF of bias gate area sat on VGP and made a mirror pole near 300 kHz. The bias copies now hang on VBP, a copy of VGP, and the Miller capacitor was raised, first to 30 pF and then, for supply rejection, back to 20 pF (below).

Supply rejection of the core was 43 dB
   The second review's case S1 held on the transistors: D2 followed VGP and the Miller capacitor drew the ripple from the core. An equal capacitor from VGP to VSS cancelled it (89 dB), but during the 10 us supply ramp it held VGP 1 V down, so every PMOS copy ran hard and the start-up saw a running core that was not there. The amplifier's reference input is now DREF, two diode drops above VSS, so D2 stays put when the supply moves. With 43 pF of Miller capacitance the 2.048 V range still gave 44.1 dB at slow_cold, and 30 pF raised the crossover enough for 47.3 dB.

Start-up overshoot and relaxation
   With D2 far from its reference at power-up, the amplifier slewed VCORE up to 2 V to 3 V before the loop could answer, and D2 then coupled back through the Miller capacitor and crashed VCORE. The Miller capacitor now hangs on a follower of VCORE, which absorbs the capacitor's current. DREF was raised to about 1.95 V so that the collector clamps keep their headroom when VCORE overshoots, because with DREF at 1.3 V clamp 2 fell into triode and tied D2 to C2.

The core loop fell into a limit cycle slow and hot at 2.7 V
   At ss, 2.7 V and 85 C with wcs passives VREF ended near 0.57 V. VCORE swung from 0.14 V to 1.55 V every 2.2 us with the start-up circuit off, and at slow_cold the same swing rang for the first 80 us. The Miller capacitor's follower could pull its output down only with its 5 uA sink (0.17 V/us into 30 pF), so in a large swing the compensation let go and the loop ran without it. Four times the sink current removed the cycle but would have put the supply current at its limit. The follower is now class AB: a PMOS and an NMOS output, each biased through a half-size copy whose source sits at the same level, so body effect does not set the quiescent current. It draws about 3.8 uA and pulls either way at tens of uA. Start-up there takes 32 us and the ringing at slow_cold is gone (rows startup_ss_85c_2v7 and core_pm_ss_85c_2v7 of the sign-off configuration).

Transient runs stopped with a timestep too small in Q1
   With 640 separate npn13G2 instances the transient stopped inside Q1 whenever the core swung hard during start-up. Q2 is now 64 instances of Nx = 8, which keeps the 1:8 emitter ratio and the count of matched instances of Q1 and Q3 (192 instances). Transient benches also hold the time step at 10 ns (startup) or 20 ns. By the budget's formula mismatch rises from about 3.4 mV to 4.0 mV in VBG, and the sign-off run gives 4.4 mV at VREF.

Operating points away from the locked corners
   Gmin and source stepping fail on the whole circuit, and the transient fallback lands in wrong states. The first cut used ``.nodeset`` tables taken from settled transients at the three locked corners and chosen by VDD alone, so at ss, 2.7 V, 85 C the operating point failed and at ss, 3.6 V, -20 C it landed at VREF = 0.951 V. Each operating-point bench now settles the circuit by a 100 us transient from the supply ramp in its own run (benches/settle_control.inc), copies the last point into the ``.nodeset`` parameters of benches/settle.inc with ``alterparam``, reloads the circuit with ``reset`` and solves an ordinary operating point. The transient operating point is not used itself, because an AC or noise analysis after it reads wrong. benches/op_check.inc still refuses a state away from the target. ``make crossings`` shows every operating-point bench in the true state at the crossings (runs/crossings.md).

The clamp replica's cascode was in triode
   At ss, 2.7 V, 85 C the replica cascode had 0.103 V across it against a VDSAT of 0.161 V, because VCAS = VCORE + VGS(replica) = 2.083 V while its source sat at VGPC + VSG = 2.186 V. The replica source now drives VCAS directly. Its current only sets a VGS, so the cascode bought nothing. ``make crossings`` prints the worst saturation margin of every analog device at each crossing.

Supply rejection through the Miller capacitor
   Rejection at 1 kHz had 1.2 dB of margin (46.2 dB at ss, 2.7 V, 85 C on the 2.048 V range), and the supply gain rose 20 dB a decade from 10 Hz. D2 follows DREF, which is fed from the amplifier's resistor bias and so moves 0.16 V per volt of supply, and the Miller capacitor's current for that swing must come from the core as an imbalance. Feeding DREF from a copy of the core current removed the ripple (62 dB) but closed a second, positive loop through the amplifier's reference input, and the core's margin fell to 30 degrees, so it was dropped. With the class-AB follower and a 20 pF Miller capacitor it was 53.5 dB or more at the locked corners, and after the buffer's damping capacitor (below) it is 50.9 dB or more (runs/signoff_run.md), and 50.3 dB or more at the crossings (runs/crossings.md). The path is reduced, not removed, and a DREF current that tracks neither the supply nor the core loop would remove it.

Self-heating
   npn13G2 instances carry ``selft=0``. Each unit dissipates well under 1 uW, so self-heating is a few mK, and the thermal node stalls the model at zero current. With self-heating on, the ordinary operating point of the whole circuit at fast_hot stops with 'The temperature limiting function received NaN', although the settling transient before it converges, and a plain operating point of the fast_hot deck stops the same way at 27 C, 60 C and 75 C, and at 85 C with typical bipolars. This matters for the extracted core (below).

Crossings
---------

The crossings script compared states across temperatures
   The start-up bench also runs at 85 C for the rows kept from the limit cycle, and the script first keyed each settled start-up by crossing and range alone, so a start-up at 85 C was held against operating points at -20 C. It also still named the readings at 249 us and 520 us of the old start-up bench. A settled state is now keyed by crossing, range and temperature, and the readings are those at 399 us and 680 us. With that, every operating-point bench reaches the settled start-up's state at all nine crossings (runs/crossings.md).

The saturation-margin deck still read the nodeset tables
   The margin deck of the crossings script included the removed nodeset tables and stopped at every crossing. It now settles the circuit with the benches' own settling include. Its nine runs were made again and the record tabulated once more with ``--no-simulate``, so the record's span of minutes includes that second pass.

Two restarts under mismatch stop on a time step
   ``make startup-mismatch`` runs the startup bench under 20 seeds at slow_cold and at ss, 2.7 V, 85 C. Every first start settles (31.0 us or less at the hot corner), and 38 of the 40 restarts after the held core settle too. Seeds 6 and 17 at the hot corner stop with 'Timestep too small' in Q1 at 400.006 us, the instant the bench's switch grounds VCORE, so the restart gives no figure. In a scratch copy of seed 6 with the switch's control edge stretched from 10 ns to 1 us the run went through and the restart settled in 19.2 us, so the stop is the simulator's at the abrupt edge rather than a failed start. The startup bench's hold switch now has control edges of 1 us, and all 40 samples start and restart in time (runs/startup_mismatch.md).

Core resistors and centring
---------------------------

R1, R2 and RC shared no unit
   The first cut gave each resistor its own length (R1 52.67 um, R2 184.22 um, RC 92.61 um), so they could not be drawn as one interdigitated string. They became strings of one rppd unit (w 2 um, l 2.14 um, 311 ohm): R1 22 units, R2 76 and RC 39, a unit later lengthened to 622 ohm for the drawn string's wiring (below). The base divider and the tap are strings of a second unit of 25 kohm (l 193.2 um), with the tap at 5 over 45 units, so VTAP is exactly a tenth below VCORE. The nearest small common unit (1710 ohm, 4 : 14 : 7) moved R2 by +0.44 % and took slow_cold to 40.2 ppm/C, so the unit had to be small enough to centre the tilt.

The tilt was centred at tt
   With R2 retuned for a flat curve at tt, slow_cold rose by 34.4 ppm/C and fast_hot fell by 21.1 ppm/C. A saturation-current or resistor corner shifts VBE by a term proportional to absolute temperature, so each corner tilts the whole curve. R2 and RC are now chosen over whole units so that the two locked corners tilt about equally and in opposite directions. With the 622 ohm unit and the even counts that the drawn string takes, that is 32.5 ppm/C at slow_cold and 23.7 ppm/C at fast_hot, with 2.2 ppm/C at tt (``make rc-sweep``, runs/rc_sweep.md). One unit of R2 moves every corner by about 36 ppm/C and one unit of RC by about 6 ppm/C, so RC is the fine control of the tilt.

The unit's length moves the tilt
   A 310 ohm unit at the same ratios as the 622 ohm unit tilted slow_cold about 5 ppm/C further than the ratio alone predicts (runs/tc_crossings.md, attempt 3 against attempts 1 and 2). The contacts, at -950 ppm/K against +170 ppm/K in the body, are a larger share of a short unit, so R1 and with it the PTAT current change their temperature coefficient against R_Z. The centring is therefore made with the unit that is drawn, never scaled from another.

The passives crossings miss 40 ppm/C
   With resistors at bcs and bipolars at wcs the curve rises, and with the reverse it falls. Three centrings were run (``make tc-crossings``, runs/tc_crossings.md): 48.1, 46.4 and 44.9 ppm/C at the worse crossing. In each the two crossings lie about 87 ppm/C apart, because both shifts are proportional to absolute temperature, so no untrimmed centring brings both under 40 ppm/C. A one-temperature trim of R2, with the trim DAC that is later work, is the remedy. The best figure was 44.9 ppm/C with the 311 ohm unit; the netlist holds the first centring, with the 622 ohm unit that the drawn string takes, at 48.1 ppm/C, and the pending list gives both.

The 1:8 emitter ratio rests on the model's scaling of Nx
   Q2 is 64 instances of Nx = 8 rather than 512 single units, because 640 separate instances stopped transients. Each Q2 instance therefore draws one mismatch sample for eight emitters, and the ratio of 8 is exactly the kit model's scaling of Nx, which the layout reproduces only as far as the PCell's eight emitters match eight separate ones. An Nx = 8 unit is 19.65 um wide against 6.7 um for Q1 and Q3, so the array gives each group the same centroid with both widths and has dummies of each width at its edges.

Core layout
-----------

npn13G2 cells 0.3 um apart broke pSD.b
   On a 7.0 um slot the kit's npn13G2 cells stood 0.3 um apart, and pSD needs 0.31 um, which gave 90 DRC errors. The array's slot is 7.1 um.

LVS refused the estimated wire loads
   The core's ``cw_*`` capacitors are ideal elements, which LVS refuses. They went from the generator once the core was drawn, as every drawn block drops its estimates.

The first wiring carried 9.7 pF
   The array's buses were 0.7 um apart and ran across the divider string to trunks at the far left, which gave 1.0 pF to 1.6 pF on every array net. The trunks now stand beside the array, the buses are 0.3 um wide and each device's stub ends on its own bus, which brought the total to 6.5 pF. VBG, e and e2 still carry 0.53 pF to 0.69 pF each (``signoff extract``).

The matched string's wiring moved R2/R1 by 1 %
   The first drawn string interleaved R1, R2 and RC unit by unit, so consecutive units of a group were joined by Metal2 links of every length, each with two single vias, about 18 ohm a link against a 311 ohm unit whose contacts were already 35 ohm of it. R1 ran across the whole string and R2 returned to VSS through 426 um of 0.4 um Metal2. Extracted with its resistance, the core added about 8 % to each of R1, R2 and RC, unevenly, and R2/R1 fell by about 1 %: in the review of the drawn core, tc read 34.9, 2.4 and 59.5 ppm/C at tt, slow_cold and fast_hot against 7.4, 28.2 and 29.7 with capacitance only, so fast_hot missed 40 ppm/C. A capacitance-only extraction could not show it. The unit is now 622 ohm (l 4.54 um), the groups are mirrored blocks whose neighbouring units share one short Metal1 strap, the same on every unit, and only the group ends and two links between halves are drawn apart, on via arrays and 3 um metal. R1 (11 units) takes the centre, which needs R2 and RC even, so RC went from 19.5 equivalent units to 18 and the core was centred again on the schematic (``make rc-sweep``). The wiring now moves R2/R1 by +0.026 % and R2/RC by -0.002 % (``make wiring``, runs/core_wiring.md), and tc on the core extracted with resistance is within 0.4 ppm/C of the schematic's at every corner (runs/signoff_bgr_core.md).

The extraction joins a group's emitters at one point
   signoff's extraction gives no npn13G2 emitter its own node in the resistor network. It joins the 64 emitters of a group at one point, the first emitter label of the net, which on the first redraw was a device in row 13, 128 um of 0.6 um bus from its trunk for Q1 and 139 um for Q2. That put 45.5 ohm and 54.9 ohm behind Q1 and Q2 in the model of the extraction, which no real device sees alone. e, e2 and E3 are now labelled at the feet of their trunks, where the array's buses, drawn alike for both groups, have already joined, so the extraction sees the mirrored jogs and lines from there to the string.

Full dummies of nx=8 stopped the operating point at fast_hot
   Full dummies, collector on VCORE and base and emitter on VSS, left tc unchanged at tt and slow_cold, but the whole circuit's operating point at fast_hot failed in gmin stepping with the eight nx=8 dummies in the schematic. The extraction finds each drawn nx=8 dummy as eight single emitters, so the schematic now writes each as eight nx=1 instances, which LVS matches to the drawn device and which gives fast_hot 23.70 ppm/C, the figure without dummies.

The dummies' collectors follow VCORE through start-up
   With their collectors on VCORE, the dummies see VCORE across collector and emitter, and VCORE overshoots to 2.16 V in a start at slow_cold, over the 1.4 V BVCEO of an npn13G2 with its base open. A dummy's base is on its emitter, so the voltage stands across its collector-base junction, rated 3.8 V (BVCBO). The stress record judges such a device's VCE as its VCB (``make stress``, runs/stress.md).

The first dummies had no emitter window
   With its terminals all on VSS, a single npn13G2 sits at exactly zero bias, where the kit's model gives NaN with self-heating on and a singular matrix with ``selft=0``, and one such dummy in the extracted core stopped the operating point of the whole reference at tt. The first dummies were therefore drawn without the emitter window, the layer that sets the emitter area that dummies exist to protect, and with a solid Metal1 plate where active units have straps. Every dummy is now the kit's full device with an active unit's metal, its collector on VCORE.

Transients on the extracted core took five times as long
   A start-up run of the whole reference at tt took 18 CPU-minutes with the core extracted with capacitance only, against about 4.5 minutes on the schematic. The time steps were the same (10,146 in the first 100 us against 10,154 with the coupling capacitors removed), but each step cost five times as much: Sparse 1.3 slowed on the 649 coupling capacitors between the resistor strings' strap nodes, and dropping those alone brought 100 us from 163 s to 46 s. KLU ran the same 100 us in 32 s and gave the same settling to 0.02 us. Every transient now runs on KLU (the settling transient of the operating-point benches, startup, idd and vce), and the solver goes back to Sparse after it, because KLU breaks .noise. The divider, first interleaved with Metal2 links beside each other, is now one serpentine of strapped units, which did not change the time but leaves no link beside another.

The extracted core ran with self-heating on
   signoff's extraction writes every npn13G2 without the schematic's ``selft=0``, so the extracted core had self-heating on, and at fast_hot its operating point stopped on NaN in the model's temperature limiting. rshunt, gmin and the stepping counts did not help. Both configurations now take the extraction that ``make extracted`` writes, signoff's own with ``selft=0`` put back on every npn13G2 (caduceusref/extraction.py), through the ``extracted`` key, and pex checks it against the schematic and Magic's capacitance.

Curvature bias and buffer
-------------------------

curv_bias held a state with no current
   The cascode of the reference branch first had its gate on the sensed node, which at 0 V turned the cascode off and held the loop dead. The gate is now on VTAP.

The curvature loop's margin read high
   The first cut measured the curvature loop as T = H/(1 - H) from an AC source in series with the OTA's VTAP input, which read about 8 degrees above a Tian probe. R_Z now has its own leaf, curv_rz, and the OTA's sense gate (VSENSE) and its copy mirror's output (RZ) are separate ports of curv_bias, because a break in the wire to R_Z alone read no loop gain: the OTA senses and drives the same node. corepm breaks the loop between the two ports with the same double injection as the core loop and prints only that figure, 63.6 degrees at tt where H/(1 - H) read 69.

The output stage rang while sourcing
   The datasheet's load step (0.5 mA in 100 ns, 100 pF) left VREF ringing near 3.7 MHz between 0.76 V and 1.18 V at tt, and it settled to 0.1 % only 3.7 us after the edge. An AC current into VREF showed the cause: while the buffer sources 0.5 mA, its output impedance peaks at 3.1 kohm near 3.7 MHz, 7.2 times the load capacitor's impedance there, and only while sourcing. The PMOS output device's gate_p hangs behind the floating class-AB pair, so a local loop from VREF through gate_p and the PMOS back to VREF, which the buffer_pm probe does not break, is the likely seat of the resonance. The fixes tried below bear that out without isolating the loop. Four times the floating pair's current moved the peak to 6.8 MHz and made it sharper, and a resistor in series with the Miller capacitor made it worse. 1 pF of cap_cmim from VREF to gate_p damps it, so the output impedance stays within 1.04 times the load capacitor's at every corner, load and range, at a cost of 2 degrees of the main loop's margin (65.4 degrees worst) and 2.6 dB of supply rejection at 1 kHz (50.9 dB worst, slow_cold on the 2.048 V range, runs/signoff_run.md). The capacitor ties gate_p to VREF rather than to VDD at high frequency, so rejection near 1 MHz fell from 36 dB to 12 dB (runs/datasheet_runs.md). A capacitor from gate_p to VDD kept the rejection but left a peak of four times the capacitor's impedance, and 0.5 pF to VREF left a peak of 1.2 with 16 dB at 1 MHz, so the stage's damping was chosen over rejection far above the EEG band. The peaking is now a row of its own, buffer_z_peaking.

Buffer input well
   With the input pair's well on its source, the gate-to-well capacitance coupled the tail swing into the 500 kohm tap (49 degrees). With the well on VDD it coupled ripple into the divider midpoint (51 dB at gain 2). The well now follows the tail through 250 kohm of rppd and is held by 5.4 pF, which gives 63 degrees and more than 90 dB.

Trim
----

The level trim's gates lifted every tap when hot
   With 2 um PMOS devices in the transmission gates, the off devices, gates at VDD, leaked about 4 pA each into the tree at ff, 3.6 V and 85 C, and the tree's leakage flowed into the string and raised every tap, VTAP with it, by 60 uV. The first block bench compared VTRIM with the tap that equal segments between the string's ends would give, which hides a shift common to every tap, so it read 1.3 uV. The bench now takes the ideal tap from the currents of the outer strings, and the PMOS devices are 0.3 um wide, because at 1.03 V the NMOS device carries the tap at every corner. The error is now 9.0 uV at that corner.

The slope DAC's units shared one mismatch draw
   The first cut wrote the DAC's parallel units as one device with ``m=8``, ``m=4`` and ``m=2``. The kit draws one mismatch sample for all the copies of such a device, so a mismatch run would have moved a whole bit by one unit's sigma. Every unit is now its own instance.

The reset code was lost while the supply ramped
   vddd_ok first drew its pull-up current from VBP, the core's bias copy. Until the core ran, the pull-up was off, FORCE stayed low, and the latches of the shifters powered up by chance (slope bit 5 came up set at 3 us in the block bench). With VDDD absent, the whole circuit then stopped on a time step in the core at 3.4 us. The pull-up is now a stack of five long PMOS devices with their gates on VSS, and 0.3 pF from VDD to the detector node lifts it with the supply, so FORCE follows the supply from about 1 V and the shifters hold the reset code through the ramp (benches/blocks/trim_ls.sp).

The whole circuit's operating point failed with the slope DAC
   The operating-point guesses that the settling transient hands on did not cover the DAC's inner nets, and the operating point fell to the zero-current state (VREF near 0 V) although the transient itself settled at 1.0239 V. The guesses are now written by scripts/gen_settle.py for every inner net of every leaf but the core, R_Z and the level trim's string. Which nets carry a guess matters: with guesses on VCORE and VSENSE as well, the operating point failed again at tt, so those two are left to the solver.

A temperature sweep that starts far from the guesses
   With the trim in place, the tc bench's sweep at tt, which started at -20 C, solved its first point afresh from the guesses of 27 C and did not converge in ten minutes. The tc bench and the model's whole-circuit sweep now leave the corner's own temperature, in two legs from a corner inside the range, and caduceusref.tc joins the legs.

KLU stopped when the code's latches switched
   The trim_off bench, which changes the code and removes VDDD during one transient, stopped on a time step in Q1 (timestep 2.5e-19 s) at the instant the shifters' latches flipped, at tt on the schematic as well as on the extraction, with KLU as the solver. Slowing FORCE's edge (its second inverter is now 20 um long) moved the failure from one event to the other, so it was not the edge. The same deck on Sparse ran through the events at tt, but in a CI run it stopped the same way at tt and slow_cold when the code changed with VDDD present. trim_off therefore writes its non-mid code as VDDD comes up, so the latches switch only while FORCE releases them and again when VDDD goes, and takes its reference from the reset state with VDDD absent from power-up, which is the mid code. It first ran on Sparse, which took 15 minutes at slow_cold on a quiet machine, most of it in tiny steps between 1 us and 5 us of the supply ramp, and with the start-up's d2 pull-down it passed the bench's limit of 20 minutes in a CI run. With the code written as VDDD comes up KLU runs the deck through every event at the three corners in under 4 minutes each with the same figures (at slow_cold 0.004 mV of VREF change against 0.008 mV on Sparse, and 0.086 mV against 0.085 mV of rail error), so trim_off is back on KLU.

A shorter settling transient left the loads off
   The settling transient was cut from 100 us to 60 us to save CI time, and the unloaded points gave the same operating point. The vref and bufpm decks turn their 0.5 mA load on at 60 us of that transient, so at the loaded points the guesses were those of an unloaded buffer, and 8 of 18 vref runs and 16 of 36 bufpm runs stalled in gmin stepping past the bench's time limit in a CI run. The transient is back to 100 us, at a 200 ns step, and those points converge again.

Model
-----

The unit tables were unsettled at sign-off's tolerance
   With the header's reltol of 1e-4, a unit's VBE in the .dc temperature sweep moved in uneven steps of up to 60 uV between neighbouring temperatures, and the model's VREF jumped by 0.13 mV between 0 C and 5 C where the transistors' curve was smooth. The unit and resistor decks of the model bench now set reltol to 1e-7 for their own runs, and the unit deck sets abstol to 1e-15 because the base currents are tens of picoamperes. A tighter abstol of 1e-18 stopped the resistor deck's operating point in the kit's r3_cmc model, so that deck keeps the default abstol.

A behavioural source against temperature
   The bias block holds VCORE, E3 and the collector currents at their values over temperature through behavioural sources of ``pwl(temper, ...)``. ngspice 45 accepts only literal points in ``pwl()`` and reads a point of -20 as an expression, so the axis is offset by 100 C.

The first pass of the curvature loop left Q3's table
   The model solved Q3's current with I_Z at zero on its first pass, which lies below the unit table. The first pass now takes I_Z from the tap voltage without the curvature term and the base current, and the loop through VTAP then settles to 1 nV within its limit of eight passes.

A header with the kit's path as a variable
   A header that names the models as ``$PDK_ROOT/...`` works when ngspice reads it as the deck, but not through ``.include``, where the variable is not expanded and the npn13G2 subcircuit is then unknown. scripts/model_run.py writes the header with the path expanded, as sign-off's own header is.

rppd mismatch draws sit one sigma high
   The kit draws each rppd's mismatch deviations as ``gauss(1, 1, ...)``, whose mean is one sigma, not zero, and ``mm_ok=0`` does not remove it. Every rppd of a mismatch run therefore sits above its typical value, by 0.64 % for the core's unit and 0.04 % for the divider unit (tests/cases/rppd_mismatch_off). The offset cancels in the ratios of one unit that set VREF, but not between R_Z and the core's units, so the mean VREF of a mismatch run differs slightly from the nominal run. The sigma of VREF is not affected.

Measurement
-----------

Reversed kit resistors read positive
   ngspice 45 with the kit's compiled r3_cmc reports a reversed rppd's flicker power as positive and equal to a forward one's. The test of the reversed case now expects exactly that, and the refusal of a negative contribution keeps its own garbled-input cases, because a negative power can only come from a garbled summary.

Device shares of noise
   ngspice 45 prints wrong device totals for the kit's compiled models. The noise post script sums each device's sources instead and checks the sum against the total.
