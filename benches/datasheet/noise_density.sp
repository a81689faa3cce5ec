caduceusref datasheet: output noise density of VREF from 0.1 Hz to 100 kHz

.include circuits/caduceusref.spice
.include benches/trim_code.inc

* supply, the noise input source, and range pin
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

* operating point, checked against the target before any figure
.include benches/op_check.inc

* the default solver, because KLU breaks .noise
noise v(vref) vsupply dec 20 0.1 100k
set wr_singlescale
set wr_vecnames
setplot noise1
wrdata noise_density.txt onoise_spectrum
.endc

.end
