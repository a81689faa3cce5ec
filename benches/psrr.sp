caduceusref whole circuit: supply rejection at 1 kHz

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

ac dec 10 10 100k
meas ac gain_1k find vm(vref) at=1k
let psrr = -20*log10(gain_1k)
echo psrr_db = $&psrr
.endc

.end
