caduceusref whole circuit: largest collector-emitter voltage of the core transistors

.include circuits/caduceusref.spice
.include benches/trim_code.inc

* supply ramp from 0 V in 10 us, range low
vsupply vdd_src 0 pwl(0 0 10u {vdd})
rsupply vdd_src vdd 1
rrange range 0 1k

xdut vdd 0 range vref vddd slope6 slope5 slope4 slope3 slope2 slope1 slope0 level5 level4 level3 level2 level1 level0 caduceusref
cload vref 0 100p

.csparam target_v=1.024

.control
* settled by a transient from power-up, because the bench's corner and temperature have no nodeset of their own
option method=gear
save v(vref) v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.e) v(xdut.xcore.e2) v(xdut.e3)
.include benches/klu.inc
* the coarsest step whose figures match those of a 10 ns step (runs/transient_steps.md)
tran 200n 150u 0 200n
meas tran vref_v avg v(vref) from=140u to=150u
echo vref_settled_v = $&vref_v
if abs(vref_v/target_v - 1) < 0.02
  let vce_q1 = v(xdut.c1) - v(xdut.e)
  let vce_q2 = v(xdut.c2) - v(xdut.xcore.e2)
  let vce_q3 = v(xdut.c3) - v(xdut.e3)
  meas tran vce_q1_v avg vce_q1 from=140u to=150u
  meas tran vce_q2_v avg vce_q2 from=140u to=150u
  meas tran vce_q3_v avg vce_q3 from=140u to=150u
  let vce_max = vce_q1_v
  if vce_q2_v > vce_max
    let vce_max = vce_q2_v
  end
  if vce_q3_v > vce_max
    let vce_max = vce_q3_v
  end
  echo vce_max_v = $&vce_max
else
  echo reference not settled at 150 us, no figure printed
end
.endc

.end
