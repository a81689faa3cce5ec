* FORCE is high while VDDD is below about 0.6 V: det is pulled up by a 40 nA copy of the bias unit until the
* sensing nmos, gated by VDDD, sinks more than that
* before the core's bias runs FORCE is not defined, which is harmless because the trim acts only once it runs
.subckt vddd_ok VDD VSS VDDD VBP FORCE

* detector
xmp_load det VBP VDD VDD sg13_hv_pmos w=0.5u l=20u  $ a 25th of the 1 uA bias unit, about 40 nA
xmn_sense det VDDD VSS VSS sg13_hv_nmos w=1u l=4u  $ sinks 40 nA near 0.6 V of VDDD

* two inverters square up det
xmp_inv_a det_b det VDD VDD sg13_hv_pmos w=0.5u l=2u  $ static logic
xmn_inv_a det_b det VSS VSS sg13_hv_nmos w=0.3u l=4u  $ static logic
xmp_inv_b FORCE det_b VDD VDD sg13_hv_pmos w=0.5u l=1u  $ static logic
xmn_inv_b FORCE det_b VSS VSS sg13_hv_nmos w=0.3u l=1u  $ static logic

* estimated wire loads
cw_det det VSS 5f
cw_det_b det_b VSS 5f
cw_force FORCE VSS 20f
.ends vddd_ok
