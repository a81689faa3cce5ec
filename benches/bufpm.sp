caduceusref whole circuit: buffer phase margin by a tian probe at VSENSE, and peaking of the output impedance

.include circuits/caduceusref.spice
.include benches/trim_code.inc
.include benches/caduceusref_open.inc

* supply and range pin
vsupply vdd_src 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply vdd_src vdd 1
vrange range_src 0 dc {range*vdd} pwl(0 0 10u {range*vdd})
rrange range_src range 1k

xdut vdd 0 range vref vsense vcore vcore curv_sense curv_sense vdd vddd slope6 slope5 slope4 slope3 slope2 slope1 slope0 level5 level4 level3 level2 level1 level0 caduceusref_open

* load, positive iload is sourced by the reference
cload vref 0 {cload}
* the load comes on after the reference has started in the settling transient
iload vref 0 dc {iload} pwl(0 0 60u 0 65u {iload}) ac 0

* loop broken between VREF and VSENSE
vprobe vsense vref dc 0 ac 1
iprobe 0 vsense dc 0 ac 0

.include benches/settle.inc

.csparam target_v={1.024*(1+range)}
.csparam load_f={cload}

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

* with both probes at zero the loop is closed, and the test current on the load gives the output impedance
alter iprobe ac = 0
alter iload ac = 1
ac dec 40 10k 100meg
set impedance_run = $curplot

* double injection
setplot $current_run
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

* the output impedance over the load capacitor's own, which tends to 1 where the capacitor takes over;
* a peak well above 1 is a lightly damped loop, inside the buffer or around it
setplot $impedance_run
let ratio = abs(v(vref)) * 2 * pi * frequency * load_f
meas ac ratio_max max ratio
echo peaking = $&ratio_max
.endc

.end
