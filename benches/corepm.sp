caduceusref whole circuit: phase margins of the core loop and the curvature ota loop

.include circuits/caduceusref.spice
.include benches/trim_code.inc
.include benches/caduceusref_open.inc

* supply, range low
vsupply vdd_src 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply vdd_src vdd 1
rrange range 0 1k

xdut vdd 0 range vref vref vcore vcore_amp curv_sense rz_sense vdd vddd slope6 slope5 slope4 slope3 slope2 slope1 slope0 level5 level4 level3 level2 level1 level0 caduceusref_open
cload vref 0 100p

* core loop broken between the amplifier output and vcore
vprobe vcore vcore_amp dc 0 ac 1
iprobe 0 vcore dc 0 ac 0

* curvature loop broken between r_z, which the copy mirror drives, and the ota's sense input
vcurv curv_sense rz_sense dc 0 ac 0
icurv 0 curv_sense dc 0 ac 0

.include benches/settle.inc

.csparam target_v=1.024

.control
.include benches/settle_control.inc

save v(vref) v(vcore) v(vcore_amp) i(vprobe) v(curv_sense) v(rz_sense) i(vcurv)
* operating point, checked against the target before any figure
.include benches/op_check.inc

* each loop by double injection, a voltage run then a current run
ac dec 40 1 100meg
set core_voltage_run = $curplot
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 1 100meg
set core_current_run = $curplot
alter iprobe ac = 0
alter vcurv ac = 1
ac dec 40 1 100meg
set curv_voltage_run = $curplot
alter vcurv ac = 0
alter icurv ac = 1
ac dec 40 1 100meg
set curv_current_run = $curplot

* core loop
let tv = -{$core_voltage_run}.v(vcore_amp) / {$core_voltage_run}.v(vcore)
let ti = {$core_current_run}.i(vprobe) / (1 - {$core_current_run}.i(vprobe))
let loop_gain = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
meas ac core_crossover_hz when loop_db = 0
meas ac core_crossover_phase find loop_phase when loop_db = 0
let core_pm = 180 + core_crossover_phase
let core_dc = loop_db[0]
echo pm_deg = $&core_pm
echo core_loop_dc_db = $&core_dc

* curvature loop
let tv = -{$curv_voltage_run}.v(rz_sense) / {$curv_voltage_run}.v(curv_sense)
let ti = {$curv_current_run}.i(vcurv) / (1 - {$curv_current_run}.i(vcurv))
let curv_gain = (tv * ti - 1) / (tv + ti + 2)
let curv_db = db(curv_gain)
let curv_phase = 180 / pi * cph(curv_gain)
meas ac curv_crossover_hz when curv_db = 0 fall = 1
meas ac curv_crossover_phase find curv_phase when curv_db = 0 fall = 1
let curv_pm = 180 + curv_crossover_phase
let curv_dc = curv_db[0]
echo pm_deg = $&curv_pm
echo curv_loop_dc_db = $&curv_dc
.endc

.end
