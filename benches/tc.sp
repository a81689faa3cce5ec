caduceusref whole circuit: VREF over temperature on the 1.024 V range

.include circuits/caduceusref.spice

* supply and range pin
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
vrange range_src 0 dc {range*vdd} pwl(0 0 10n {range*vdd})
rrange range_src range 1k

xdut vdd 0 range vref caduceusref
cload vref 0 100p

.include benches/nodeset.inc

.csparam target_v={1.024*(1+range)}

.control
save v(vref) v(xdut.vbg) v(xdut.vcore)
* a failed operating point falls back to one that can sit away from the target, so it is checked first
set op_near_target = 0
op
let vref_op = v(vref)
echo vref_op_v = $&vref_op
if abs(vref_op/target_v - 1) < 0.05
  set op_near_target = 1
end
if $op_near_target = 0
  echo operating point away from the target, no figure printed
  quit
end


* the sweep sets the temperature itself, whatever the corner's own
dc temp -20 85 5
set wr_singlescale
set wr_vecnames
wrdata tc_sweep.txt v(vref)

meas dc vbg_27c find v(xdut.vbg) at=27
meas dc vcore_27c find v(xdut.vcore) at=27
.endc

.end
