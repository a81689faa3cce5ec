caduceusref whole circuit: peaking of the output impedance against the load capacitor

.include circuits/caduceusref.spice

* supply and range pin
vsupply vdd_src 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply vdd_src vdd 1
vrange range_src 0 dc {range*vdd} pwl(0 0 10u {range*vdd})
rrange range_src range 1k

xdut vdd 0 range vref caduceusref

* load, positive iload is sourced by the reference, with the test current on it
cload vref 0 {cload}
iload vref 0 dc {iload} pwl(0 0 60u 0 65u {iload}) ac 1

.include benches/settle.inc

.csparam target_v={1.024*(1+range)}
.csparam load_f={cload}

.control
.include benches/settle_control.inc

save v(vref)
* operating point, checked against the target before any figure
.include benches/op_check.inc

* the output impedance over the load capacitor's own, which tends to 1 where the capacitor takes over;
* a peak well above 1 is a lightly damped loop, inside the buffer or around it
ac dec 40 10k 100meg
let ratio = abs(v(vref)) * 2 * pi * frequency * load_f
meas ac ratio_max max ratio
echo peaking = $&ratio_max
.endc

.end
