caduceusref whole circuit: VREF error, settled after power-up and then loaded

.include circuits/caduceusref.spice

* supply ramp from 0 V in 10 us, range pin
vsupply vdd_src 0 pwl(0 0 10u {vdd})
rsupply vdd_src vdd 1
vrange range_src 0 pwl(0 0 10n {range*vdd})
rrange range_src range 1k

xdut vdd 0 range vref caduceusref

* load, positive iload is sourced by the reference and applied once settled
cload vref 0 100p
iload vref 0 pwl(0 0 200u 0 205u {iload})

.csparam target_v={1.024*(1+range)}

.control
* settled by a transient from power-up, because the operating point can settle in a wrong state
* the reading waits out the 200 us start-up limit
option method=gear
save v(vref)
tran 20n 260u 0 20n
meas tran vref_v avg v(vref) from=250u to=260u
let error = 100*(vref_v/target_v - 1)
echo error_pct = $&error
.endc

.end
