temperature sweep of a divider with a quadratic top resistor
* vref = 1.2 * 10k / (10k + r1(T)), r1 = 2k * (1 + 1e-5 * (T - 27)^2)
vin in 0 dc 1.2
r1 in vref 2k tc1=0 tc2=1e-5
r2 vref 0 10k
.control
dc temp -20 85 5
set wr_singlescale
set wr_vecnames
wrdata tc_sweep.txt v(vref)
.endc
.end
