* r_z, 512 kohm from VSENSE to VSS, apart from curv_bias so that the curvature loop can be broken at VSENSE
.subckt curv_rz VSENSE VSS

xrz_1 VSENSE rz_1 VSS rppd w=2u l=496u  $ width of r1 in the core, so i_z tracks i_ptat
xrz_2 rz_1 rz_2 VSS rppd w=2u l=496u  $ r_z unit
xrz_3 rz_2 rz_3 VSS rppd w=2u l=496u  $ r_z unit
xrz_4 rz_3 rz_4 VSS rppd w=2u l=496u  $ r_z unit
xrz_5 rz_4 rz_5 VSS rppd w=2u l=496u  $ r_z unit
xrz_6 rz_5 rz_6 VSS rppd w=2u l=496u  $ r_z unit
xrz_7 rz_6 rz_7 VSS rppd w=2u l=496u  $ r_z unit
xrz_8 rz_7 VSS VSS rppd w=2u l=496u  $ r_z unit

* estimated wire loads
cw_vsense VSENSE VSS 5f
cw_rz_1 rz_1 VSS 5f
cw_rz_2 rz_2 VSS 5f
cw_rz_3 rz_3 VSS 5f
cw_rz_4 rz_4 VSS 5f
cw_rz_5 rz_5 VSS 5f
cw_rz_6 rz_6 VSS 5f
cw_rz_7 rz_7 VSS 5f
.ends curv_rz
