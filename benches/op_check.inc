* control lines shared by the benches that start from an operating point
* a failed operating point falls back to one that can sit away from the target, so it is checked first
* the deck defines target_v, the VREF that its range should give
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
