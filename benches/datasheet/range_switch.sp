caduceusref datasheet: VREF after RANGE rises and after it falls

.include circuits/caduceusref.spice
.include benches/trim_code.inc

* supply ramp from 0 V in 10 us
vsupply vdd_src 0 pwl(0 0 10u {vdd})
rsupply vdd_src vdd 1

* range pin low through start-up, then a 10 ns rise and a 10 ns fall
vrange range_src 0 pwl(0 0 {t_rise} 0 {t_rise+10n} {vdd} {t_fall} {vdd} {t_fall+10n} 0)
rrange range_src range 1k

xdut vdd 0 range vref vddd slope6 slope5 slope4 slope3 slope2 slope1 slope0 level5 level4 level3 level2 level1 level0 caduceusref
cload vref 0 100p

.csparam step_s={t_max}
.csparam stop_s={t_stop}

.control
option method=gear
save v(vref) v(range)
tran $&step_s $&stop_s 0 $&step_s
set wr_singlescale
set wr_vecnames
wrdata range_switch.txt v(vref) v(range)
.endc

.end
