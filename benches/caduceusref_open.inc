* caduceusref wired as circuits/caduceusref.spice wires it, with four breaks brought out to ports
* tie VCORE_AMP to VCORE, VSENSE to VREF, VTAP_CURV to VTAP and VDD_START to VDD to close them
.subckt caduceusref_open VDD VSS RANGE VREF VSENSE VCORE VCORE_AMP VTAP VTAP_CURV VDD_START
xcore VCORE vbg VTAP c1 c2 c3 e3 VSS bgr_core
xloads VDD VSS VCORE c1 c2 c3 vgp d2 vgpc vcas vbp bgr_loads
xamp VDD VSS d2 VCORE_AMP nbias dref bgr_amp
xstart VDD_START VSS vgp vcas nbias bgr_start
xcurv VDD VSS VTAP_CURV e3 vbp vgpc curv_bias
xbuffer VDD VSS VTAP VREF VSENSE RANGE vbp vgpc ref_buffer
.ends caduceusref_open
