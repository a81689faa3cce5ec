caduceusref whole circuit: supply current once settled

.include circuits/caduceusref.spice
.include benches/trim_code.inc

* supply ramp from 0 V in 10 us, range pin
vsupply vdd_src 0 pwl(0 0 10u {vdd})
rsupply vdd_src vdd 1
vrange range_src 0 pwl(0 0 10u {range*vdd})
rrange range_src range 1k

xdut vdd 0 range vref vddd slope6 slope5 slope4 slope3 slope2 slope1 slope0 level5 level4 level3 level2 level1 level0 caduceusref
cload vref 0 100p

.control
* settled by a transient from power-up, because the operating point can settle in a wrong state
* the reading waits out the 200 us start-up limit
option method=gear
save i(vsupply) v(vref)
.include benches/klu.inc
* the coarsest step whose figures match those of a 10 ns step (runs/transient_steps.md)
tran 200n 220u 0 200n
meas tran idd_a avg i(vsupply) from=200u to=220u
meas tran vref_v avg v(vref) from=200u to=220u
let idd = -idd_a*1e6
echo idd_ua = $&idd
.endc

.end
