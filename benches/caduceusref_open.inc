* caduceusref wired as circuits/caduceusref.spice wires it, with four breaks brought out to ports
* tie VCORE_AMP to VCORE, VSENSE to VREF, CURV_SENSE to RZ_SENSE and VDD_START to VDD to close them
.subckt caduceusref_open VDD VSS RANGE VREF VSENSE VCORE VCORE_AMP CURV_SENSE RZ_SENSE VDD_START VDDD
+ SLOPE6 SLOPE5 SLOPE4 SLOPE3 SLOPE2 SLOPE1 SLOPE0 LEVEL5 LEVEL4 LEVEL3 LEVEL2 LEVEL1 LEVEL0
xcore VCORE vbg vtap_hi vtap_lo c1 c2 c3 e3 e VSS bgr_core
xloads VDD VSS VCORE c1 c2 c3 vgp d2 vgpc vcas vbp bgr_loads
xamp VDD VSS d2 VCORE_AMP nbias dref bgr_amp
xstart VDD_START VSS vgp vcas nbias d2 bgr_start
xcurv VDD VSS vtap e3 vbp vgpc CURV_SENSE RZ_SENSE curv_bias
xrz RZ_SENSE VSS curv_rz
xbuffer VDD VSS vtrim VREF VSENSE RANGE vbp vgpc ref_buffer
xslope VDD VSS vgp vgpc e s6 s5 s4 s3 s2 s1 s0 s6b s5b s4b s3b s2b s1b s0b trim_slope
xlevel VDD VSS vtap_hi vtap_lo vtap vtrim l5 l4 l3 l2 l1 l0 l5b l4b l3b l2b l1b l0b trim_level
xshift VDD VSS VDDD force enable SLOPE6 SLOPE5 SLOPE4 SLOPE3 SLOPE2 SLOPE1 SLOPE0 LEVEL5 LEVEL4 LEVEL3 LEVEL2 LEVEL1 LEVEL0
+ s6 s5 s4 s3 s2 s1 s0 s6b s5b s4b s3b s2b s1b s0b l5 l4 l3 l2 l1 l0 l5b l4b l3b l2b l1b l0b trim_ls
xvddd_ok VDD VSS VDDD force enable vddd_ok
.ends caduceusref_open
