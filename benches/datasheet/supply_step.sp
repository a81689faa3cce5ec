caduceusref datasheet: VREF after a supply step up and back down

.include circuits/caduceusref.spice
.include benches/trim_code.inc

* supply ramp to vdd_low, then a step to vdd_high and back, each in t_edge
vsupply vdd_src 0 pwl(0 0 10u {vdd_low} {t_step} {vdd_low} {t_step+t_edge} {vdd_high}
+ {t_step+t_hold} {vdd_high} {t_step+t_hold+t_edge} {vdd_low})
rsupply vdd_src vdd 1

* range pin driven from the supply, so that a high RANGE follows the step
erange range_src 0 vdd_src 0 {range}
rrange range_src range 1k

xdut vdd 0 range vref vddd slope6 slope5 slope4 slope3 slope2 slope1 slope0 level5 level4 level3 level2 level1 level0 caduceusref
cload vref 0 100p

.csparam step_s={t_max}
.csparam stop_s={t_step+2*t_hold}

.control
option method=gear
save v(vref) v(vdd)
tran $&step_s $&stop_s 0 $&step_s
set wr_singlescale
set wr_vecnames
wrdata supply_step.txt v(vref) v(vdd)
.endc

.end
