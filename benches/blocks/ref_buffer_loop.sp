ref_buffer loop: phase margin and crossover by a tian probe at VSENSE

.include circuits/ref_buffer.spice

* supply and core stand-in
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
xmp_bias vgp vgp vdd vdd sg13_hv_pmos w=100u l=20u
ibias vgp 0 8u
bgpc vgpc 0 v=v(vgp)-0.5

* tap through its own impedance
vtap_src tap_src 0 1.024
rtap tap_src vtap 500k

* range pin, 1 selects 2.048 V
erange range_src 0 vdd_src 0 {range}
rrange range_src range 1k

xdut vdd 0 vtap vref vsense range vgp vgpc ref_buffer

* load, positive iload is sourced by the buffer
cload vref 0 {cload}
iload vref 0 {iload}

* loop broken between VREF and VSENSE
vprobe vsense vref dc 0 ac 1
iprobe 0 vsense dc 0 ac 0

.control
set noaskquit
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
let dc_gain_db = loop_db[0]
echo pm_deg = $&pm
echo crossover_hz = $&unity_hz
echo loop_dc_db = $&dc_gain_db
.endc

.end
