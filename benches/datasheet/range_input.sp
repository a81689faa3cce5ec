caduceusref datasheet: supply current and the range input's thresholds, RANGE ramped slowly up and down between the rails

.include circuits/caduceusref.spice
.include benches/trim_code.inc

* supply ramp from 0 V in 10 us
vsupply vdd_src 0 pwl(0 0 10u {vdd})
rsupply vdd_src vdd 1

* range pin low through start-up, then a slow ramp to the supply, a hold, and a slow ramp back
vrange range_src 0 pwl(0 0 {t_up} 0 {t_up+t_ramp} {vdd} {t_down} {vdd} {t_down+t_ramp} 0)
rrange range_src range 1k

xdut vdd 0 range vref vddd slope6 slope5 slope4 slope3 slope2 slope1 slope0 level5 level4 level3 level2 level1 level0 caduceusref
cload vref 0 100p

.csparam step_s={t_max}
.csparam stop_s={t_stop}

.control
option method=gear
save i(vsupply) v(vref) v(range) v(xdut.xbuffer.range_on)
tran $&step_s $&stop_s 0 $&step_s
set wr_singlescale
set wr_vecnames
wrdata range_input.txt i(vsupply) v(vref) v(range) v(xdut.xbuffer.range_on)
.endc

.end
