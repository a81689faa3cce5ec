* caduceusref top level, wiring only
.include bgr_core.spice
.include bgr_loads.spice
.include bgr_amp.spice
.include bgr_start.spice
.include curv_bias.spice
.include curv_rz.spice
.include ref_buffer.spice

.subckt caduceusref VDD VSS RANGE VREF
xcore vcore vbg vtap c1 c2 c3 e3 VSS bgr_core
xloads VDD VSS vcore c1 c2 c3 vgp d2 vgpc vcas vbp bgr_loads
xamp VDD VSS d2 vcore nbias dref bgr_amp
xstart VDD VSS vgp vcas nbias bgr_start
xcurv VDD VSS vtap e3 vbp vgpc vsense vsense curv_bias
xrz vsense VSS curv_rz
xbuffer VDD VSS vtap VREF VREF RANGE vbp vgpc ref_buffer
.ends caduceusref
