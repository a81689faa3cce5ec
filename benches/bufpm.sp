caduceusref whole circuit: buffer phase margin by a tian probe at VSENSE

.include circuits/caduceusref.spice
.include benches/caduceusref_open.inc

* supply and range pin
vsupply vdd_src 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply vdd_src vdd 1
vrange range_src 0 dc {range*vdd} pwl(0 0 10u {range*vdd})
rrange range_src range 1k

xdut vdd 0 range vref vsense vcore vcore curv_sense curv_sense vdd caduceusref_open

* load, positive iload is sourced by the reference
cload vref 0 {cload}
* the load comes on after the reference has started in the settling transient
iload vref 0 dc {iload} pwl(0 0 60u 0 65u {iload})

* loop broken between VREF and VSENSE
vprobe vsense vref dc 0 ac 1
iprobe 0 vsense dc 0 ac 0

.include benches/settle.inc

.csparam target_v={1.024*(1+range)}

.control
.include benches/settle_control.inc

save v(vref) v(vsense) i(vprobe)
* operating point, checked against the target before any figure
.include benches/op_check.inc

ac dec 40 1 100meg
set voltage_run = $curplot
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 1 100meg
set current_run = $curplot

* double injection
let tv = -{$voltage_run}.v(vref) / {$voltage_run}.v(vsense)
let ti = {$current_run}.i(vprobe) / (1 - {$current_run}.i(vprobe))
let loop_gain = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
meas ac unity_hz when loop_db = 0
meas ac unity_phase find loop_phase when loop_db = 0
let pm = 180 + unity_phase
echo pm_deg = $&pm
echo crossover_hz = $&unity_hz
.endc

.end
