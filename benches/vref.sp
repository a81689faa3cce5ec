caduceusref whole circuit: VREF error at the operating point, both ranges and loads

.include circuits/caduceusref.spice
.include benches/trim_code.inc
.include benches/settle.inc

* supply and range pin
vsupply vdd_src 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply vdd_src vdd 1
vrange range_src 0 dc {range*vdd} pwl(0 0 10u {range*vdd})
rrange range_src range 1k

xdut vdd 0 range vref vddd slope6 slope5 slope4 slope3 slope2 slope1 slope0 level5 level4 level3 level2 level1 level0 caduceusref

* load, positive iload is sourced by the reference
cload vref 0 100p
* the load comes on after the reference has started in the settling transient
iload vref 0 dc {iload} pwl(0 0 60u 0 65u {iload})

.csparam target_v={1.024*(1+range)}

.control
.include benches/settle_control.inc

save v(vref)
op
let vref_v = v(vref)
echo vref_op_v = $&vref_v
let error = 100*(vref_v/target_v - 1)
echo error_pct = $&error
.endc

.end
