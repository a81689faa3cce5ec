* the small bgr_core with two dummy units, collector on VCORE, base and emitter on VSS, which carry no current
.subckt bgr_core VCORE VBG VTAP C1 C2 C3 E3 VSS

xqd_1 VCORE VSS VSS VSS npn13G2 Nx=1 selft=0
xqd_2 VCORE VSS VSS VSS npn13G2 Nx=1 selft=0

xq3_1 C3 VBG E3 VSS npn13G2 Nx=1 selft=0
xq3_2 C3 VBG E3 VSS npn13G2 Nx=1 selft=0
xq3_3 C3 VBG E3 VSS npn13G2 Nx=1 selft=0
xq3_4 C3 VBG E3 VSS npn13G2 Nx=1 selft=0
xq3_5 C3 VBG E3 VSS npn13G2 Nx=1 selft=0
xq2_1 C2 VBG e2 VSS npn13G2 Nx=4 selft=0
xq2_2 C2 VBG e2 VSS npn13G2 Nx=4 selft=0
xq1_1 C1 VBG e VSS npn13G2 Nx=1 selft=0
xq1_2 C1 VBG e VSS npn13G2 Nx=1 selft=0
xq1_3 C1 VBG e VSS npn13G2 Nx=1 selft=0

xr1_1 nr1_1 nr1_2 VSS rppd w=2u l=3u  $ unit
xr1_2 nr1_2 nr1_3 VSS rppd w=2u l=3u  $ unit
xr2_1 nr2_1 nr2_2 VSS rppd w=2u l=3u  $ unit
xr2_2 nr2_2 nr2_3 VSS rppd w=2u l=3u  $ unit
xr2_3 nr2_3 nr2_4 VSS rppd w=2u l=3u  $ unit
xr2_4 nr2_4 nr2_5 VSS rppd w=2u l=3u  $ unit
xr2_5 nr2_5 nr2_6 VSS rppd w=2u l=3u  $ unit
xr2_6 nr2_6 nr2_7 VSS rppd w=2u l=3u  $ unit
xr2_7 nr2_7 nr2_8 VSS rppd w=2u l=3u  $ unit
xrc_1 nrc_1 nrc_2 VSS rppd w=2u l=3u  $ unit
xrc_2 nrc_2 nrc_3 VSS rppd w=2u l=3u  $ unit
xrc_3 nrc_3 nrc_4 VSS rppd w=2u l=3u  $ unit
xrb1_1 nrb1_1 nrb1_2 VSS rppd w=2u l=10u  $ unit
xrb2_1 nrb2_1 nrb2_2 VSS rppd w=2u l=10u  $ unit
xrb2_2 nrb2_2 nrb2_3 VSS rppd w=2u l=10u  $ unit
xrb2_3 nrb2_3 nrb2_4 VSS rppd w=2u l=10u  $ unit
xrb2_4 nrb2_4 nrb2_5 VSS rppd w=2u l=10u  $ unit
xrb2_5 nrb2_5 nrb2_6 VSS rppd w=2u l=10u  $ unit
xrb2_6 nrb2_6 nrb2_7 VSS rppd w=2u l=10u  $ unit
xrt1_1 nrt1_1 nrt1_2 VSS rppd w=2u l=10u  $ unit
xrt1_2 nrt1_2 nrt1_3 VSS rppd w=2u l=10u  $ unit
xrt2_1 nrt2_1 nrt2_2 VSS rppd w=2u l=10u  $ unit
xrt2_2 nrt2_2 nrt2_3 VSS rppd w=2u l=10u  $ unit
xrt2_3 nrt2_3 nrt2_4 VSS rppd w=2u l=10u  $ unit
xrt2_4 nrt2_4 nrt2_5 VSS rppd w=2u l=10u  $ unit
xrt2_5 nrt2_5 nrt2_6 VSS rppd w=2u l=10u  $ unit
xrt2_6 nrt2_6 nrt2_7 VSS rppd w=2u l=10u  $ unit
xrt2_7 nrt2_7 nrt2_8 VSS rppd w=2u l=10u  $ unit
xrt2_8 nrt2_8 nrt2_9 VSS rppd w=2u l=10u  $ unit
xrt2_9 nrt2_9 nrt2_10 VSS rppd w=2u l=10u  $ unit

.ends bgr_core
