* FORCE is high while VDDD is below about 0.6 V: det is pulled up by a stack of long pmos with their gates on VSS,
* about 60 nA at tt, until the sensing nmos, gated by VDDD, sinks more than that
* the pull-up needs no bias from the core, and xc_det lifts det with the supply, so FORCE holds the reset code from the
* first volts of the supply ramp, before the pull-up conducts
.subckt vddd_ok VDD VSS VDDD FORCE ENABLE

* detector
xmp_load_1 load_1 VSS VDD VDD sg13_hv_pmos w=0.3u l=100u  $ always on, five in series for about 60 nA, full VDD across the gate as on the RANGE input
xmp_load_2 load_2 VSS load_1 VDD sg13_hv_pmos w=0.3u l=100u
xmp_load_3 load_3 VSS load_2 VDD sg13_hv_pmos w=0.3u l=100u
xmp_load_4 load_4 VSS load_3 VDD sg13_hv_pmos w=0.3u l=100u
xmp_load_5 det VSS load_4 VDD sg13_hv_pmos w=0.3u l=100u
xmn_sense det VDDD VSS VSS sg13_hv_nmos w=1u l=4u  $ sinks the pull-up's current near 0.6 V of VDDD
xc_det VDD det cap_cmim w=14u l=14u  $ 0.3 pF, det follows a supply ramp

* two inverters square up det, ENABLE high while VDDD is present and FORCE its complement
xmp_inv_a ENABLE det VDD VDD sg13_hv_pmos w=0.5u l=2u  $ static logic
xmn_inv_a ENABLE det VSS VSS sg13_hv_nmos w=0.3u l=4u  $ static logic
xmp_inv_b FORCE ENABLE VDD VDD sg13_hv_pmos w=0.5u l=20u  $ long, so FORCE moves the 13 latches with a slow edge
xmn_inv_b FORCE ENABLE VSS VSS sg13_hv_nmos w=0.3u l=20u  $ long, as xmp_inv_b

* estimated wire loads
cw_det det VSS 5f
cw_enable ENABLE VSS 20f
cw_force FORCE VSS 20f
.ends vddd_ok
