* a small core with ideal wiring: r1 2 units, r2 6 units, rc 3 units of 4.54 um
.subckt bgr_core VCORE VBG VTAP_HI VTAP_LO C1 C2 C3 E3 E VSS
xq1_1 C1 VBG E VSS npn13G2 Nx=1 selft=0
xq2_1 C2 VBG e2 VSS npn13G2 Nx=8 selft=0
xq3_1 C3 VBG E3 VSS npn13G2 Nx=1 selft=0
xqd_1 VCORE VSS VSS VSS npn13G2 Nx=1 selft=0
xr1_1 e2 r1_1 VSS rppd w=2u l=4.54u
xr1_2 r1_1 E VSS rppd w=2u l=4.54u
xr2_1 E r2_1 VSS rppd w=2u l=4.54u
xr2_2 r2_1 r2_2 VSS rppd w=2u l=4.54u
xr2_3 r2_2 r2_3 VSS rppd w=2u l=4.54u
xr2_4 r2_3 r2_4 VSS rppd w=2u l=4.54u
xr2_5 r2_4 r2_5 VSS rppd w=2u l=4.54u
xr2_6 r2_5 VSS VSS rppd w=2u l=4.54u
xrc_1 E3 rc_1 VSS rppd w=2u l=4.54u
xrc_2 rc_1 rc_2 VSS rppd w=2u l=4.54u
xrc_3 rc_2 E VSS rppd w=2u l=4.54u
xrb1_1 VCORE VBG VSS rppd w=2u l=193.2u
xrb2_1 VBG VSS VSS rppd w=2u l=193.2u
.ends bgr_core
