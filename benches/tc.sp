caduceusref whole circuit: VREF over temperature on the 1.024 V range

.include circuits/caduceusref.spice
.include benches/trim_code.inc

* supply and range pin
vsupply vdd_src 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply vdd_src vdd 1
vrange range_src 0 dc {range*vdd} pwl(0 0 10u {range*vdd})
rrange range_src range 1k

xdut vdd 0 range vref vddd slope6 slope5 slope4 slope3 slope2 slope1 slope0 level5 level4 level3 level2 level1 level0 caduceusref
cload vref 0 100p

* bench thermometer: its current tells the corner's temperature, 27 C at 1 mA
vthermo thermo 0 1
rthermo thermo 0 1k tc1=0.01

.include benches/settle.inc

.csparam target_v={1.024*(1+range)}

.control
.include benches/settle_control.inc

save v(vref) v(xdut.vbg) v(xdut.vcore) i(vthermo)
* operating point, checked against the target before any figure
.include benches/op_check.inc


* the sweep starts at the corner's own temperature, because an operating point solved afresh far from the
* guesses of the settling transient can fail to converge; a corner inside the range is swept in two legs outward
let corner_c = 27 + (1/(1000*abs(i(vthermo))) - 1)/0.01
set wr_singlescale
set wr_vecnames
if corner_c > 50
  dc temp 85 -20 -5
  wrdata tc_sweep.txt v(vref)
  meas dc vbg_27c find v(xdut.vbg) at=27
  meas dc vcore_27c find v(xdut.vcore) at=27
else
  if corner_c < 0
    dc temp -20 85 5
    wrdata tc_sweep.txt v(vref)
    meas dc vbg_27c find v(xdut.vbg) at=27
    meas dc vcore_27c find v(xdut.vcore) at=27
  else
    dc temp 25 85 5
    wrdata tc_sweep_hot.txt v(vref)
    meas dc vbg_27c find v(xdut.vbg) at=27
    meas dc vcore_27c find v(xdut.vcore) at=27
    dc temp 25 -20 -5
    wrdata tc_sweep_cold.txt v(vref)
  end
end
.endc

.end
