trim_slope block bench: current into E over all codes, steps referred to VREF, and noise

.include circuits/trim_slope.spice

.param code=64
.param ileg=8u
.param vref_per_amp={21757*1.0286}
.csparam ileg={ileg}
.csparam vref_per_amp={vref_per_amp}

* supply and mirror stand-in
vsupply vdd 0 {vdd}
vidd vdd vdd_dut 0
xmp_mirror pa vgp vdd vdd sg13_hv_pmos w=100u l=20u
xmp_cascode vgp vgpc pa vdd sg13_hv_pmos w=50u l=2u
ibias vgp 0 {ileg}
xmp_cascode_bias vgpc vgpc vdd vdd sg13_hv_pmos w=3u l=20u
icascode_bias vgpc 0 1u

* e held at its core level
vhold e_hold 0 dc 0.38 ac 1
vsense e e_hold 0
hvref ie_vref 0 vsense {vref_per_amp}

* code bits at vdd levels
vs6 s6 0 {vdd*(floor(code/64)-2*floor(code/128))}
vs5 s5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vs4 s4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vs3 s3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vs2 s2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vs1 s1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vs0 s0 0 {vdd*(code-2*floor(code/2))}
es6b s6b 0 vdd s6 1
es5b s5b 0 vdd s5 1
es4b s4b 0 vdd s4 1
es3b s3b 0 vdd s3 1
es2b s2b 0 vdd s2 1
es1b s1b 0 vdd s1 1
es0b s0b 0 vdd s0 1

xdut vdd_dut 0 vgp vgpc e s6 s5 s4 s3 s2 s1 s0 s6b s5b s4b s3b s2b s1b s0b trim_slope

.control
set noaskquit
set wr_singlescale
set wr_vecnames
let code = vector(128)
setscale code
let ie_ua = vector(128)
let idd_ua = vector(128)

* every code
let k = 0
while k < 128
  alterparam code = $&k
  reset
  op
  set run = $curplot
  setplot const
  let ie_ua[k] = {$run}.i(vsense) * 1e6
  let idd_ua[k] = {$run}.i(vidd) * 1e6
  destroy $run
  let k = k + 1
end
wrdata trim_slope_codes.txt ie_ua

let steps_mv = (ie_ua[1,127] - ie_ua[0,126]) * 1e-6 * vref_per_amp * 1e3
let step_max_mv = vecmax(steps_mv)
let step_min_mv = vecmin(steps_mv)
let range_low_mv = (ie_ua[0] - ie_ua[64]) * 1e-6 * vref_per_amp * 1e3
let range_high_mv = (ie_ua[127] - ie_ua[64]) * 1e-6 * vref_per_amp * 1e3
let monotonic = 0
if step_min_mv > 0
  let monotonic = 1
end
let mid_fraction = ie_ua[64] * 1e-6 / ileg
let idd_max_ua = vecmax(idd_ua)
echo "step_max_mv = $&step_max_mv"
echo "step_min_mv = $&step_min_mv"
echo "range_low_mv = $&range_low_mv"
echo "range_high_mv = $&range_high_mv"
echo "monotonic = $&monotonic"
echo "mid_fraction = $&mid_fraction"
echo "idd_max_ua = $&idd_max_ua"

* noise of I_E x R2 x 1.0286, at mid code and full scale
foreach noise_code 64 127
  alterparam code = $noise_code
  reset
  noise v(ie_vref) vhold dec 40 1 1k 1
  let noise_uvrms = onoise_total * 1e6
  echo "noise_uvrms_code_$noise_code = $&noise_uvrms"
end
.endc

.end
