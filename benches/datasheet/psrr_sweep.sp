caduceusref datasheet: supply rejection from 10 Hz to 1 MHz

.include circuits/caduceusref.spice
.include benches/trim_code.inc

* supply with the ac stimulus, and range pin
vsupply vdd_src 0 dc {vdd} pwl(0 0 10u {vdd}) ac 1
rsupply vdd_src vdd 1
vrange range_src 0 dc {range*vdd} pwl(0 0 10u {range*vdd})
rrange range_src range 1k

xdut vdd 0 range vref vddd slope6 slope5 slope4 slope3 slope2 slope1 slope0 level5 level4 level3 level2 level1 level0 caduceusref
cload vref 0 100p

.include benches/settle.inc

.csparam target_v={1.024*(1+range)}

.control
.include benches/settle_control.inc

save v(vref)
* operating point, checked against the target before any figure
.include benches/op_check.inc

ac dec 20 10 1meg
let psrr_db = -db(v(vref))
set wr_singlescale
set wr_vecnames
wrdata psrr_curve.txt psrr_db
.endc

.end
