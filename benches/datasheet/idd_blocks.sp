caduceusref datasheet: supply current of each leaf at the operating point

.include circuits/caduceusref.spice
.include benches/trim_code.inc

* caduceusref wired as circuits/caduceusref.spice wires it, with the supply of each leaf brought out
* the internal net names are those of the top level, so that benches/settle.inc reaches them
.subckt caduceusref_supplies VSS RANGE VREF VDD_LOADS VDD_AMP VDD_START VDD_CURV VDD_BUFFER VDD_SLOPE VDD_TRIM
+ VDDD SLOPE6 SLOPE5 SLOPE4 SLOPE3 SLOPE2 SLOPE1 SLOPE0 LEVEL5 LEVEL4 LEVEL3 LEVEL2 LEVEL1 LEVEL0
xcore vcore vbg vtap_hi vtap_lo c1 c2 c3 e3 e VSS bgr_core
xloads VDD_LOADS VSS vcore c1 c2 c3 vgp d2 vgpc vcas vbp bgr_loads
xamp VDD_AMP VSS d2 vcore nbias dref bgr_amp
xstart VDD_START VSS vgp vcas nbias d2 bgr_start
xcurv VDD_CURV VSS vtap e3 vbp vgpc vsense vsense curv_bias
xrz vsense VSS curv_rz
xbuffer VDD_BUFFER VSS vtrim VREF VREF RANGE vbp vgpc ref_buffer
xslope VDD_SLOPE VSS vgp vgpc e s6 s5 s4 s3 s2 s1 s0 s6b s5b s4b s3b s2b s1b s0b trim_slope
xlevel VDD_TRIM VSS vtap_hi vtap_lo vtap vtrim l5 l4 l3 l2 l1 l0 l5b l4b l3b l2b l1b l0b trim_level
xshift VDD_TRIM VSS VDDD force enable SLOPE6 SLOPE5 SLOPE4 SLOPE3 SLOPE2 SLOPE1 SLOPE0 LEVEL5 LEVEL4 LEVEL3 LEVEL2 LEVEL1 LEVEL0
+ s6 s5 s4 s3 s2 s1 s0 s6b s5b s4b s3b s2b s1b s0b l5 l4 l3 l2 l1 l0 l5b l4b l3b l2b l1b l0b trim_ls
xvddd_ok VDD_TRIM VSS VDDD force enable vddd_ok
.ends caduceusref_supplies

* supply and range pin
vsupply vdd_src 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply vdd_src vdd 1
vrange range_src 0 dc {range*vdd} pwl(0 0 10u {range*vdd})
rrange range_src range 1k

* one 0 V source in each leaf's supply
vloads vdd vdd_loads 0
vamp vdd vdd_amp 0
vstart vdd vdd_start 0
vcurv vdd vdd_curv 0
vbuffer vdd vdd_buffer 0
vslope vdd vdd_slope 0
vtrim vdd vdd_trim 0

xdut 0 range vref vdd_loads vdd_amp vdd_start vdd_curv vdd_buffer vdd_slope vdd_trim
+ vddd slope6 slope5 slope4 slope3 slope2 slope1 slope0 level5 level4 level3 level2 level1 level0 caduceusref_supplies
cload vref 0 100p

.include benches/settle.inc

.csparam target_v={1.024*(1+range)}

.control
.include benches/settle_control.inc

save v(vref) i(vsupply) i(vrange) i(vloads) i(vamp) i(vstart) i(vcurv) i(vbuffer) i(vslope) i(vtrim)
* operating point, checked against the target before any figure
.include benches/op_check.inc

let idd_total = -i(vsupply)*1e6
let idd_range = -i(vrange)*1e6
let idd_loads = i(vloads)*1e6
let idd_amp = i(vamp)*1e6
let idd_start = i(vstart)*1e6
let idd_curv = i(vcurv)*1e6
let idd_buffer = i(vbuffer)*1e6
let idd_slope = i(vslope)*1e6
let idd_trim = i(vtrim)*1e6
echo idd_total_ua = $&idd_total
echo idd_range_ua = $&idd_range
echo idd_loads_ua = $&idd_loads
echo idd_amp_ua = $&idd_amp
echo idd_start_ua = $&idd_start
echo idd_curv_ua = $&idd_curv
echo idd_buffer_ua = $&idd_buffer
echo idd_slope_ua = $&idd_slope
echo idd_trim_ua = $&idd_trim
.endc

.end
