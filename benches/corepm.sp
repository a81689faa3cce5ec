caduceusref whole circuit: phase margins of the core loop and the curvature ota loop

.include circuits/caduceusref.spice
.include benches/caduceusref_open.inc

* supply, range low
vsupply vdd_src 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply vdd_src vdd 1
rrange range 0 1k

xdut vdd 0 range vref vref vcore vcore_amp vtap vtap_curv vdd caduceusref_open
cload vref 0 100p

* core loop broken between the amplifier output and vcore
vprobe vcore vcore_amp dc 0 ac 1
iprobe 0 vcore dc 0 ac 0

* curvature loop driven in series with the ota's tap input
vcurv vtap_curv vtap dc 0 ac 0

.include benches/settle.inc

.csparam target_v=1.024

.control
.include benches/settle_control.inc

save v(vref) v(vcore) v(vcore_amp) i(vprobe) v(vtap_curv) v(xdut.xcurv.vsense)
* operating point, checked against the target before any figure
.include benches/op_check.inc


* core loop, double injection
ac dec 40 1 100meg
set voltage_run = $curplot
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 1 100meg
set current_run = $curplot
let tv = -{$voltage_run}.v(vcore_amp) / {$voltage_run}.v(vcore)
let ti = {$current_run}.i(vprobe) / (1 - {$current_run}.i(vprobe))
let loop_gain = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
meas ac core_crossover_hz when loop_db = 0
meas ac core_crossover_phase find loop_phase when loop_db = 0
let core_pm = 180 + core_crossover_phase
let core_dc = loop_db[0]
echo pm_deg = $&core_pm
echo core_loop_dc_db = $&core_dc

* curvature loop, t = h/(1 - h) from the closed loop
alter iprobe ac = 0
alter vcurv ac = 1
ac dec 40 1 100meg
let h = v(xdut.xcurv.vsense) / v(vtap_curv)
let curv_gain = h / (1 - h)
let curv_db = db(curv_gain)
let curv_phase = 180 / pi * cph(curv_gain)
meas ac curv_crossover_hz when curv_db = 0 fall = 1
meas ac curv_crossover_phase find curv_phase when curv_db = 0 fall = 1
let curv_pm = 180 + curv_crossover_phase
let curv_dc = curv_db[0]
echo pm_deg = $&curv_pm
echo curv_loop_dc_db = $&curv_dc
echo the curvature loop margin from h/(1 - h) reads about 8 deg above a tian probe on the same loop
.endc

.end
