caduceusref whole circuit: VREF at 27 C, one mismatch sample a run

.include circuits/caduceusref.spice
.include benches/trim_code.inc
.include benches/settle.inc

* supply and range pin
vsupply vdd_src 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply vdd_src vdd 1
vrange range_src 0 dc {range*vdd} pwl(0 0 10u {range*vdd})
rrange range_src range 1k

xdut vdd 0 range vref vddd slope6 slope5 slope4 slope3 slope2 slope1 slope0 level5 level4 level3 level2 level1 level0 caduceusref
cload vref 0 100p

.csparam target_v={1.024*(1+range)}

.control
.include benches/settle_control.inc

save v(vref)
* a failed operating point falls back to one that can sit away from the target, so it is checked first
op
let vref_op = v(vref)
if abs(vref_op/target_v - 1) < 0.05
  let vref = vref_op*1e3
  echo vref_mv = $&vref
else
  echo operating point away from the target at $&vref_op V, no figure printed
end
.endc

.end
