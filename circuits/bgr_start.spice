* while the core carries less than a fifth of its current, lifts the clamp gate, and through the clamp replica vcore,
* and pulls d2 down, so that the amplifier drives vcore up
* once running, only the detector's pull-down current flows, about 40 nA at tt
.subckt bgr_start VDD VSS VGP VCAS NBIAS D2

* run detector, the core's current against a fixed 50 nA
xmp_sense run VGP VDD VDD sg13_hv_pmos w=3.1u l=20u  $ a quarter unit, could pass 250 nA once the core runs, so it wins easily against the pull-down
xmn_pull run NBIAS VSS VSS sg13_hv_nmos w=0.4u l=40u  $ a fortieth of the amplifier's reference, 37 nA at tt

* two inverters square up run, so the kick is either fully on or off
xmp_inv_a run_b run VDD VDD sg13_hv_pmos w=0.5u l=2u  $ static logic, no current once run settles at a rail
xmn_inv_a run_b run VSS VSS sg13_hv_nmos w=0.3u l=4u  $ weak, so run must reach about half the supply
xmp_inv_b kick run_b VDD VDD sg13_hv_pmos w=0.5u l=1u  $ static logic
xmn_inv_b kick run_b VSS VSS sg13_hv_nmos w=0.3u l=1u  $ static logic

* kick
* the clamps need vcas up before the mirror can run, and the replica diode carries the kick on into vcore
xmp_kick VCAS kick VDD VDD sg13_hv_pmos w=0.5u l=10u  $ about 3 uA, lifts the clamps and vcore

* with no collector current the mirror's leakage takes d2 to the supply, where the amplifier sinks more from vcore
* than the kick gives it, so d2 is pulled down as well until the core runs
xmn_d2_pull D2 run_b VSS VSS sg13_hv_nmos w=0.5u l=10u  $ 11 to 16 uA on, far above the mirror's leakage, and 0.2 pA off at ff and 85 C, a few parts in 1e8 of the 8 uA leg

* estimated wire loads
cw_run run VSS 5f
cw_run_b run_b VSS 5f
cw_kick kick VSS 5f
.ends bgr_start
