* tt: 8 uA in each mirror leg, vgp and vbp near vdd - 1.0 V, vgpc near vgp - 0.4 V, c1 = c2 = c3 near vcore, vcas near 2.05 V
* the other blocks bias from vbp, a copy of vgp, so that their gate area stays out of the core loop
* the clamps hold every collector at the replica's level, so vce stays near 0.7 V whatever the supply
.subckt bgr_loads VDD VSS VCORE C1 C2 C3 VGP D2 VGPC VCAS VBP

* ptat mirror, diode side on vgp
xmp_mirror_a pa VGP VDD VDD sg13_hv_pmos w=100u l=20u  $ 2000 um2, gm/i near 6 at 8 uA, for flicker and ratio matching
xmp_mirror_b pb VGP VDD VDD sg13_hv_pmos w=100u l=20u  $ same as side a
xmp_cascode_a VGP VGPC pa VDD sg13_hv_pmos w=50u l=2u  $ keeps pa and pb equal, so the ratio is set by the mirror alone
xmp_cascode_b D2 VGPC pb VDD sg13_hv_pmos w=50u l=2u  $ same as side a

* collector clamps
xmn_clamp_1 VGP VCAS C1 VSS sg13_hv_nmos w=40u l=1u  $ weak inversion at 8 uA, vds down to 0.25 V at 2.7 V
xmn_clamp_2 D2 VCAS C2 VSS sg13_hv_nmos w=40u l=1u  $ same as clamp 1
xmn_clamp_3 VDD VCAS C3 VSS sg13_hv_nmos w=40u l=1u  $ q3 collector, keeps q3 off vcore

* clamp gate, one replica vgs above vcore
* the replica source has no cascode, because at ss, 2.7 V and 85 C vgpc leaves it no room under vcas, and its current only sets a vgs
xmp_replica VCAS VBP VDD VDD sg13_hv_pmos w=37.5u l=20u  $ 3 uA, three units, carries most of the vcore divider load, vsd 0.57 V against vdsat 0.21 V at slow_cold
xmn_replica VCAS VCAS VCORE VSS sg13_hv_nmos w=15u l=1u  $ clamp density at 3 uA

* cascode gate and bias copy
xmp_bias nbp VGP VDD VDD sg13_hv_pmos w=12.5u l=20u  $ 1 uA unit
xmn_bias_diode nbp nbp VSS VSS sg13_hv_nmos w=4u l=10u  $ diode of the 1 uA unit
xmn_bias_sink VGPC nbp VSS VSS sg13_hv_nmos w=4u l=10u  $ 1 uA through the cascode bias diode
xmn_bias_copy VBP nbp VSS VSS sg13_hv_nmos w=8u l=10u  $ 2 uA into the bias copy diode
xmp_bias_copy VBP VBP VDD VDD sg13_hv_pmos w=25u l=20u  $ two units at the mirror's density, so vbp equals vgp
xmp_cascode_bias VGPC VGPC VDD VDD sg13_hv_pmos w=3u l=20u  $ a quarter of a unit, so vgpc sits about 0.4 V under vgp, mid-window for both cascodes

* estimated wire loads
cw_pa pa VSS 10f
cw_pb pb VSS 10f
cw_nbp nbp VSS 5f
cw_vgpc VGPC VSS 5f
.ends bgr_loads
