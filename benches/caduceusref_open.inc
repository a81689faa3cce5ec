* caduceusref wired as circuits/caduceusref.spice wires it, with four breaks brought out to ports
* tie VCORE_AMP to VCORE, VSENSE to VREF, CURV_SENSE to RZ_SENSE and VDD_START to VDD to close them
.subckt caduceusref_open VDD VSS RANGE VREF VSENSE VCORE VCORE_AMP CURV_SENSE RZ_SENSE VDD_START
xcore VCORE vbg vtap c1 c2 c3 e3 VSS bgr_core
xloads VDD VSS VCORE c1 c2 c3 vgp d2 vgpc vcas vbp bgr_loads
xamp VDD VSS d2 VCORE_AMP nbias dref bgr_amp
xstart VDD_START VSS vgp vcas nbias bgr_start
xcurv VDD VSS vtap e3 vbp vgpc CURV_SENSE RZ_SENSE curv_bias
xrz RZ_SENSE VSS curv_rz
xbuffer VDD VSS vtap VREF VSENSE RANGE vbp vgpc ref_buffer
.ends caduceusref_open
