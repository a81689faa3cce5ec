caduceusref whole circuit: largest collector-emitter voltage of the core transistors

.include circuits/caduceusref.spice

* supply, range low
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
rrange range 0 1k

xdut vdd 0 range vref caduceusref
cload vref 0 100p

.include benches/nodeset.inc

.csparam target_v=1.024

.control
save v(vref) v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.xcore.e) v(xdut.xcore.e2) v(xdut.e3)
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

let vce_q1 = v(xdut.c1) - v(xdut.xcore.e)
let vce_q2 = v(xdut.c2) - v(xdut.xcore.e2)
let vce_q3 = v(xdut.c3) - v(xdut.e3)
let vce_max = vce_q1
if vce_q2 > vce_max
  let vce_max = vce_q2
end
if vce_q3 > vce_max
  let vce_max = vce_q3
end
echo vce_q1_v = $&vce_q1
echo vce_q2_v = $&vce_q2
echo vce_q3_v = $&vce_q3
echo vce_max_v = $&vce_max
.endc

.end
