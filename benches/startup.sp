caduceusref whole circuit: start-up from a supply ramp and from the zero-current state, start-up idle current

.include circuits/caduceusref.spice
.include benches/trim_code.inc
.include benches/caduceusref_open.inc

* supply ramp from 0 V in 10 us
vsupply vdd_src 0 pwl(0 0 10u {vdd})
rsupply vdd_src vdd 1
vrange range_src 0 pwl(0 0 10u {range*vdd})
rrange range_src range 1k

* start-up supply apart, for its idle current
vstart vdd vdd_start 0
xdut vdd 0 range vref vref vcore vcore curv_sense curv_sense vdd_start vddd slope6 slope5 slope4 slope3 slope2 slope1 slope0 level5 level4 level3 level2 level1 level0 caduceusref_open
cload vref 0 100p

* second start, from the zero-current state: vcore held at 0 V and d2 at the supply from 400 us to 410 us, then released
* with no collector current the mirror's leakage takes d2 to the supply, so this is where a stalled core rests
* the hold's control edges take 1 us, because a 10 ns edge stopped two mismatch samples on a time step in q1
vhold hold 0 pwl(0 0 400u 0 401u 1 410u 1 411u 0)
shold vcore 0 hold 0 hold_switch
shold_d2 xdut.d2 vdd hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12

.csparam target_v={1.024*(1+range)}

.control
option method=gear
save v(vref) i(vstart)
.include benches/klu.inc
* the coarsest step whose figures match those of a 10 ns step (runs/transient_steps.md)
tran 200n 680u 0 200n

* the first start is judged against its value about 400 us after it began, well past the 200 us limit, and the
* restart against VREF just before the hold, so that it must come back to the same state
meas tran first_final_v find v(vref) at=399u
meas tran second_final_v find v(vref) at=680u
let first_outside = abs(v(vref) - first_final_v) - 0.001*first_final_v
meas tran first_settle_s when first_outside=0 cross=last from=0 to=399u
meas tran first_peak_v max v(vref) from=0 to=399u
meas tran second_peak_v max v(vref) from=410u to=680u

* a start that ends away from its target has no settle time or peak, so none is printed
* each peak is the highest VREF of its start, in percent above the value that the start settled to
let first_on_target = abs(first_final_v/target_v - 1) lt 0.02
if first_on_target
  let first_settle = first_settle_s*1e6
  echo settle_us = $&first_settle
  let first_peak = (first_peak_v/first_final_v - 1)*100
  echo peak_pct = $&first_peak
else
  echo first start ended away from the target at $&first_final_v V
end
* a restart is judged only after a first start that reached its target, so that two starts into one wrong state
* cannot pass as a restart
if first_on_target & (abs(second_final_v/first_final_v - 1) < 0.001)
  meas tran second_settle_s when first_outside=0 cross=last from=410u to=680u
  let second_settle = (second_settle_s - 410e-6)*1e6
  echo restart_us = $&second_settle
  let second_peak = (second_peak_v/first_final_v - 1)*100
  echo restart_peak_pct = $&second_peak
else
  echo restart from the zero-current state ended at $&second_final_v V, away from $&first_final_v V before the hold or from the target
end

meas tran idle_a avg i(vstart) from=660u to=680u
let idle = idle_a*1e9
echo idle_na = $&idle
.endc

.end
