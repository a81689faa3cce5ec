caduceusref datasheet: supply current of each leaf at the operating point

.include circuits/caduceusref.spice

* caduceusref wired as circuits/caduceusref.spice wires it, with the supply of each leaf brought out
* the internal net names are those of the top level, so that benches/settle.inc reaches them
.subckt caduceusref_supplies VSS RANGE VREF VDD_LOADS VDD_AMP VDD_START VDD_CURV VDD_BUFFER
xcore vcore vbg vtap c1 c2 c3 e3 VSS bgr_core
xloads VDD_LOADS VSS vcore c1 c2 c3 vgp d2 vgpc vcas vbp bgr_loads
xamp VDD_AMP VSS d2 vcore nbias dref bgr_amp
xstart VDD_START VSS vgp vcas nbias bgr_start
xcurv VDD_CURV VSS vtap e3 vbp vgpc vsense vsense curv_bias
xrz vsense VSS curv_rz
xbuffer VDD_BUFFER VSS vtap VREF VREF RANGE vbp vgpc ref_buffer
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

xdut 0 range vref vdd_loads vdd_amp vdd_start vdd_curv vdd_buffer caduceusref_supplies
cload vref 0 100p

.include benches/settle.inc

.csparam target_v={1.024*(1+range)}

.control
.include benches/settle_control.inc

save v(vref) i(vsupply) i(vrange) i(vloads) i(vamp) i(vstart) i(vcurv) i(vbuffer)
* operating point, checked against the target before any figure
.include benches/op_check.inc

let idd_total = -i(vsupply)*1e6
let idd_range = -i(vrange)*1e6
let idd_loads = i(vloads)*1e6
let idd_amp = i(vamp)*1e6
let idd_start = i(vstart)*1e6
let idd_curv = i(vcurv)*1e6
let idd_buffer = i(vbuffer)*1e6
echo idd_total_ua = $&idd_total
echo idd_range_ua = $&idd_range
echo idd_loads_ua = $&idd_loads
echo idd_amp_ua = $&idd_amp
echo idd_start_ua = $&idd_start
echo idd_curv_ua = $&idd_curv
echo idd_buffer_ua = $&idd_buffer
.endc

.end
