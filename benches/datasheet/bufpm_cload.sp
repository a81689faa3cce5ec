caduceusref datasheet: buffer loop gain by a tian probe at VSENSE, load capacitor from 10 pF to 10 nF

.include circuits/caduceusref.spice
.include benches/trim_code.inc
.include benches/caduceusref_open.inc

* supply and range pin
vsupply vdd_src 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply vdd_src vdd 1
vrange range_src 0 dc {range*vdd} pwl(0 0 10u {range*vdd})
rrange range_src range 1k

xdut vdd 0 range vref vsense vcore vcore curv_sense curv_sense vdd vddd slope6 slope5 slope4 slope3 slope2 slope1 slope0 level5 level4 level3 level2 level1 level0 caduceusref_open
* load capacitor behind a series resistor, where riso of 1 mohm stands for none
rseries vref vload {riso}
cload vload 0 100p

* loop broken between VREF and VSENSE
vprobe vsense vref dc 0 ac 1
iprobe 0 vsense dc 0 ac 0

.include benches/settle.inc

.csparam target_v={1.024*(1+range)}

.control
.include benches/settle_control.inc

save v(vref) v(vsense) i(vprobe)
* operating point at 100 pF, checked against the target before any figure
.include benches/op_check.inc

* the capacitor moves no dc node, so each ac run starts from the same operating point
set wr_singlescale
set wr_vecnames
foreach capacitance 10p 22p 47p 100p 220p 470p 1n 2.2n 4.7n 10n
  alter cload $capacitance
  alter vprobe ac = 1
  alter iprobe ac = 0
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
  wrdata loop_gain_{$capacitance}.txt loop_db loop_phase
  destroy $voltage_run $current_run
end
.endc

.end
