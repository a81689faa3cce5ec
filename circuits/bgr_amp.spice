* tt: 2 uA reference from xr_bias, 8 uA tail, 11 uA in each fold source, about 7 uA in each cascode leg, vcore near 1.14 V, d2 and DREF near 1.9 V
* tt: follower level shifts 0.9 uA each, 1.9 uA through the follower's output pair
* biased from its own resistor rather than the core, so that it can drive vcore before the core carries current
* NBIAS also sets the start-up detector's fixed current
* d2 is the inverting input, because a rise of d2 means q1 carries more than q2 and vcore must fall
* d2 is held at DREF, two diode drops above vss, not at vgp, so that d2 moves far less than the supply
* DREF still moves about 0.16 V per volt of supply with the resistor's current, and the miller capacitor's share of that is the main supply path at 1 kHz
.subckt bgr_amp VDD VSS D2 VCORE NBIAS DREF

* bias
xr_bias VDD NBIAS VSS rppd w=0.5u l=2500u  $ 1.3 Mohm, 2 uA at 3.3 V, 1.5 to 2.3 uA over the supply range
xmn_bias NBIAS NBIAS VSS VSS sg13_hv_nmos w=4u l=10u  $ diode of the reference
xmn_pbias pbias NBIAS VSS VSS sg13_hv_nmos w=4u l=10u  $ 2 uA into the pmos bias diode
xmp_pbias pbias pbias VDD VDD sg13_hv_pmos w=12.5u l=10u  $ diode, sets the fold sources
xmn_cbias pcas NBIAS VSS VSS sg13_hv_nmos w=4u l=10u  $ 2 uA into the cascode bias diode
xmp_cbias pcas pcas VDD VDD sg13_hv_pmos w=2u l=10u  $ weak diode, holds pcas about 0.4 V under pbias
xmn_tail tail NBIAS VSS VSS sg13_hv_nmos w=16u l=10u  $ 8 uA, its gm sets the vcore pole above the crossover

* d2 reference
xmp_dref DREF pbias VDD VDD sg13_hv_pmos w=12.5u l=10u  $ 2 uA
xmn_dref_a DREF DREF dref_low VSS sg13_hv_nmos w=4u l=10u  $ upper diode
xmn_dref_b dref_low dref_low VSS VSS sg13_hv_nmos w=8u l=10u  $ lower diode, DREF near 1.9 V at tt, so the collector clamps keep about 0.75 V

* input pair
xmn_in_d2 fold_out D2 tail VSS sg13_hv_nmos w=20u l=2u  $ weak inversion, gm near 100 uS at 4 uA
xmn_in_ref fold_ref DREF tail VSS sg13_hv_nmos w=20u l=2u  $ same as the d2 side

* folding sources and cascodes
xmp_fold_out fold_out pbias VDD VDD sg13_hv_pmos w=75u l=10u  $ 11 uA, above the whole tail
xmp_fold_ref fold_ref pbias VDD VDD sg13_hv_pmos w=75u l=10u  $ same as the output side
xmp_cas_out VCORE pcas fold_out VDD sg13_hv_pmos w=50u l=2u  $ about 7 uA
xmp_cas_ref mir pcas fold_ref VDD sg13_hv_pmos w=50u l=2u  $ about 7 uA

* output mirror
xmn_mirror_ref mir mir VSS VSS sg13_hv_nmos w=16u l=10u  $ diode, about 7 uA
xmn_mirror_out VCORE mir VSS VSS sg13_hv_nmos w=16u l=10u  $ long, so the vcore load sets the gain

* compensation
* the miller capacitor hangs on a class-ab follower of vcore, so that a fast swing of d2 is taken up by the follower and never kicks vcore
* both output devices have replicas at the same source level, so body effect sets no offset in the quiescent current
xmn_shift VDD VCORE gp VSS sg13_hv_nmos w=4u l=1u  $ level shift down to the pmos gates
xmn_shift_sink gp NBIAS VSS VSS sg13_hv_nmos w=2u l=10u  $ 0.9 uA, vds 0.36 V against vdsat 0.23 V at slow_cold
xmp_shift_source gn pbias VDD VDD sg13_hv_pmos w=6.25u l=10u  $ 0.9 uA into the nmos replica
xmn_follow_replica gn gn follow_replica VSS sg13_hv_nmos w=2u l=1u  $ diode, half of xmn_follow
xmp_follow_replica follow_replica gp VSS follow_replica sg13_hv_pmos w=4u l=1u  $ half of xmp_follow
xmn_follow VDD gn vfollow VSS sg13_hv_nmos w=4u l=1u  $ 1.2 to 2.5 uA quiescent over the corners, sources the capacitor's current
xmp_follow vfollow gp VSS vfollow sg13_hv_pmos w=8u l=1u  $ sinks it, tens of uA when vcore falls fast
xcm vfollow D2 cap_cmim w=116u l=116u  $ 20 pF miller, makes d2 the dominant node, crossover near 150 kHz at tt, no larger because its current from the ripple of DREF sets the supply rejection

* estimated wire loads
cw_pbias pbias VSS 10f
cw_pcas pcas VSS 5f
cw_tail tail VSS 5f
cw_dref_low dref_low VSS 5f
cw_fold_out fold_out VSS 10f
cw_fold_ref fold_ref VSS 10f
cw_mir mir VSS 5f
cw_gp gp VSS 5f
cw_gn gn VSS 5f
cw_follow_replica follow_replica VSS 5f
cw_vfollow vfollow VSS 10f
.ends bgr_amp
