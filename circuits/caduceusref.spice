* caduceusref top level, wiring only
.include bgr_core.spice
.include bgr_loads.spice
.include bgr_amp.spice
.include bgr_start.spice
.include curv_bias.spice
.include curv_rz.spice
.include ref_buffer.spice
.include trim_slope.spice
.include trim_level.spice
.include trim_ls.spice
.include vddd_ok.spice

.subckt caduceusref VDD VSS RANGE VREF VDDD SLOPE6 SLOPE5 SLOPE4 SLOPE3 SLOPE2 SLOPE1 SLOPE0
+ LEVEL5 LEVEL4 LEVEL3 LEVEL2 LEVEL1 LEVEL0
xcore vcore vbg vtap_hi vtap_lo c1 c2 c3 e3 e VSS bgr_core
xloads VDD VSS vcore c1 c2 c3 vgp d2 vgpc vcas vbp bgr_loads
xamp VDD VSS d2 vcore nbias dref bgr_amp
xstart VDD VSS vgp vcas nbias d2 bgr_start
xcurv VDD VSS vtap e3 vbp vgpc vsense vsense curv_bias
xrz vsense VSS curv_rz
xbuffer VDD VSS vtrim VREF VREF RANGE vbp vgpc ref_buffer
xslope VDD VSS vgp vgpc e s6 s5 s4 s3 s2 s1 s0 s6b s5b s4b s3b s2b s1b s0b trim_slope
xlevel VDD VSS vtap_hi vtap_lo vtap vtrim l5 l4 l3 l2 l1 l0 l5b l4b l3b l2b l1b l0b trim_level
xshift VDD VSS VDDD force enable SLOPE6 SLOPE5 SLOPE4 SLOPE3 SLOPE2 SLOPE1 SLOPE0 LEVEL5 LEVEL4 LEVEL3 LEVEL2 LEVEL1 LEVEL0
+ s6 s5 s4 s3 s2 s1 s0 s6b s5b s4b s3b s2b s1b s0b l5 l4 l3 l2 l1 l0 l5b l4b l3b l2b l1b l0b trim_ls
xvddd_ok VDD VSS VDDD force enable vddd_ok
.ends caduceusref
