caduceusref whole circuit: supply current and VREF with RANGE held at half the supply

.include circuits/caduceusref.spice
.include benches/trim_code.inc

* supply ramp from 0 V in 10 us, range pin at half of it through 1 kohm
vsupply vdd_src 0 pwl(0 0 10u {vdd})
rsupply vdd_src vdd 1
vrange range_src 0 pwl(0 0 10u {vdd/2})
rrange range_src range 1k

xdut vdd 0 range vref vddd slope6 slope5 slope4 slope3 slope2 slope1 slope0 level5 level4 level3 level2 level1 level0 caduceusref
cload vref 0 100p

.control
* settled by a transient from power-up, as in the idd bench, because the range input then holds the state that power-up gave it
option method=gear
save i(vsupply) v(vref) v(range)
.include benches/klu.inc
* the coarsest step whose figures match those of a 10 ns step (runs/transient_steps.md)
tran 200n 220u 0 200n
meas tran idd_a avg i(vsupply) from=200u to=220u
meas tran vref_v avg v(vref) from=200u to=220u
meas tran range_v avg v(range) from=200u to=220u
let idd = -idd_a*1e6
echo idd_ua = $&idd

* error from the nearer of the two values
if abs(vref_v - 1.024) < abs(vref_v - 2.048)
  let error = (vref_v/1.024 - 1)*100
else
  let error = (vref_v/2.048 - 1)*100
end
echo error_pct = $&error
.endc

.end
