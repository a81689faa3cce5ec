* tt: tail 1 uA, reference and copy branches 2 uA each, sink 8 uA from E3, so 13 uA with the sink
* the copy leaves through RZ into r_z of curv_rz, and the ota senses r_z through VSENSE, so the loop can be broken between the two
* tt: VSENSE 1.024 V, tail 2.16 V, ota_d 0.78 V, vgn 0.69 V, dref 0.34 V, vgp_mirror 2.30 V
.subckt curv_bias VDD VSS VTAP E3 VGP VGPC VSENSE RZ

* ota
xmp_tail tail VGP VDD VDD sg13_hv_pmos w=12.5u l=20u  $ one bias unit, 1 uA
xmp_in_tap ota_d VTAP tail tail sg13_hv_pmos w=5u l=30u  $ low gm sets the loop crossover, 30 fF on the tap
xmp_in_sense vgn VSENSE tail tail sg13_hv_pmos w=5u l=30u  $ matches xmp_in_tap
xmn_load_d ota_d ota_d VSS VSS sg13_hv_nmos w=5u l=20u  $ 0.5 uA, long for flicker
xmn_load_o vgn ota_d VSS VSS sg13_hv_nmos w=5u l=20u  $ matches xmn_load_d

* nmos mirror, 1 to 4
xmn_ref dref vgn VSS VSS sg13_hv_nmos w=80u l=40u  $ 2 uA, vdsat 0.17 V, gate area is the loop's dominant pole
xmn_sink_1 E3 vgn VSS VSS sg13_hv_nmos w=80u l=40u  $ 2 uA unit of the sink
xmn_sink_2 E3 vgn VSS VSS sg13_hv_nmos w=80u l=40u  $ 2 uA unit of the sink
xmn_sink_3 E3 vgn VSS VSS sg13_hv_nmos w=80u l=40u  $ 2 uA unit of the sink
xmn_sink_4 E3 vgn VSS VSS sg13_hv_nmos w=80u l=40u  $ 2 uA unit of the sink

* the cascode gate is on VTAP, not on VSENSE, because VSENSE at 0 V would
* turn it off and hold the loop in a state with no current
xmn_casc_ref vgp_mirror VTAP dref VSS sg13_hv_nmos w=20u l=1u  $ holds dref near the e3 range, so xmn_ref sees the sink's vds

* pmos mirror, 1 to 1, low-voltage cascode
xmp_ref pcas_ref vgp_mirror VDD VDD sg13_hv_pmos w=25u l=20u  $ 2 uA at the bias unit's density, largest noise share
xmp_casc_ref vgp_mirror VGPC pcas_ref VDD sg13_hv_pmos w=25u l=2u  $ 2 uA, keeps xmp_ref at 0.55 V vsd
xmp_copy pcas_copy vgp_mirror VDD VDD sg13_hv_pmos w=25u l=20u  $ matches xmp_ref
xmp_casc_copy RZ VGPC pcas_copy VDD sg13_hv_pmos w=25u l=2u  $ matches xmp_casc_ref

* estimated wire loads
cw_tail tail VSS 5f
cw_ota_d ota_d VSS 5f
cw_vgn vgn VSS 20f
cw_dref dref VSS 5f
cw_vgp_mirror vgp_mirror VSS 5f
cw_pcas_ref pcas_ref VSS 5f
cw_pcas_copy pcas_copy VSS 5f
cw_vsense VSENSE VSS 5f
cw_rz RZ VSS 5f
.ends curv_bias
