caduceusref datasheet: VREF through start-up from a 10 us supply ramp

.include circuits/caduceusref.spice
.include benches/trim_code.inc

* supply ramp from 0 V in 10 us, range pin following it
vsupply vdd_src 0 pwl(0 0 10u {vdd})
rsupply vdd_src vdd 1
vrange range_src 0 pwl(0 0 10u {range*vdd})
rrange range_src range 1k

xdut vdd 0 range vref vddd slope6 slope5 slope4 slope3 slope2 slope1 slope0 level5 level4 level3 level2 level1 level0 caduceusref
cload vref 0 100p

.csparam step_s={t_max}
.csparam stop_s={t_stop}

.control
option method=gear
save v(vref) v(vdd)
tran $&step_s $&stop_s 0 $&step_s
set wr_singlescale
set wr_vecnames
wrdata startup_wave.txt v(vref) v(vdd)
.endc

.end
