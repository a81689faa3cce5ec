caduceusref datasheet: VREF after 0.5 mA load steps, sourced and sunk

.include circuits/caduceusref.spice
.include benches/trim_code.inc

* supply ramp from 0 V in 10 us, range pin
vsupply vdd_src 0 pwl(0 0 10u {vdd})
rsupply vdd_src vdd 1
vrange range_src 0 pwl(0 0 10u {range*vdd})
rrange range_src range 1k

xdut vdd 0 range vref vddd slope6 slope5 slope4 slope3 slope2 slope1 slope0 level5 level4 level3 level2 level1 level0 caduceusref
cload vref 0 100p

* positive iload is sourced by the reference: on and off, then the same sunk, each edge t_edge long
iload vref 0 pwl(0 0 {t_step} 0 {t_step+t_edge} {i_step} {t_step+t_hold} {i_step} {t_step+t_hold+t_edge} 0
+ {t_step+2*t_hold} 0 {t_step+2*t_hold+t_edge} {-i_step} {t_step+3*t_hold} {-i_step} {t_step+3*t_hold+t_edge} 0)

.csparam step_s={t_max}
.csparam stop_s={t_step+4*t_hold}

.control
option method=gear
save v(vref)
tran $&step_s $&stop_s 0 $&step_s
set wr_singlescale
set wr_vecnames
wrdata load_step.txt v(vref)
.endc

.end
