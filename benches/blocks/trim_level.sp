trim_level block bench: VTRIM over all codes, steps, range, error against the ideal tap, tree resistance and noise

.include circuits/trim_level.spice

.param code=32
.param itest=0

* supply and vcore stand-in
vsupply vdd 0 {vdd}
vcore vcore 0 dc 1.1378 ac 1

* rt1, 5 divider units
xrt1_1 vcore rt1_1 0 rppd w=2u l=193.2u
xrt1_2 rt1_1 rt1_2 0 rppd w=2u l=193.2u
xrt1_3 rt1_2 rt1_3 0 rppd w=2u l=193.2u
xrt1_4 rt1_3 rt1_4 0 rppd w=2u l=193.2u
xrt1_5 rt1_4 rt1_end 0 rppd w=2u l=193.2u

* rt2, 49 divider units
xrt2_1 rt2_top rt2_1 0 rppd w=2u l=193.2u
xrt2_2 rt2_1 rt2_2 0 rppd w=2u l=193.2u
xrt2_3 rt2_2 rt2_3 0 rppd w=2u l=193.2u
xrt2_4 rt2_3 rt2_4 0 rppd w=2u l=193.2u
xrt2_5 rt2_4 rt2_5 0 rppd w=2u l=193.2u
xrt2_6 rt2_5 rt2_6 0 rppd w=2u l=193.2u
xrt2_7 rt2_6 rt2_7 0 rppd w=2u l=193.2u
xrt2_8 rt2_7 rt2_8 0 rppd w=2u l=193.2u
xrt2_9 rt2_8 rt2_9 0 rppd w=2u l=193.2u
xrt2_10 rt2_9 rt2_10 0 rppd w=2u l=193.2u
xrt2_11 rt2_10 rt2_11 0 rppd w=2u l=193.2u
xrt2_12 rt2_11 rt2_12 0 rppd w=2u l=193.2u
xrt2_13 rt2_12 rt2_13 0 rppd w=2u l=193.2u
xrt2_14 rt2_13 rt2_14 0 rppd w=2u l=193.2u
xrt2_15 rt2_14 rt2_15 0 rppd w=2u l=193.2u
xrt2_16 rt2_15 rt2_16 0 rppd w=2u l=193.2u
xrt2_17 rt2_16 rt2_17 0 rppd w=2u l=193.2u
xrt2_18 rt2_17 rt2_18 0 rppd w=2u l=193.2u
xrt2_19 rt2_18 rt2_19 0 rppd w=2u l=193.2u
xrt2_20 rt2_19 rt2_20 0 rppd w=2u l=193.2u
xrt2_21 rt2_20 rt2_21 0 rppd w=2u l=193.2u
xrt2_22 rt2_21 rt2_22 0 rppd w=2u l=193.2u
xrt2_23 rt2_22 rt2_23 0 rppd w=2u l=193.2u
xrt2_24 rt2_23 rt2_24 0 rppd w=2u l=193.2u
xrt2_25 rt2_24 rt2_25 0 rppd w=2u l=193.2u
xrt2_26 rt2_25 rt2_26 0 rppd w=2u l=193.2u
xrt2_27 rt2_26 rt2_27 0 rppd w=2u l=193.2u
xrt2_28 rt2_27 rt2_28 0 rppd w=2u l=193.2u
xrt2_29 rt2_28 rt2_29 0 rppd w=2u l=193.2u
xrt2_30 rt2_29 rt2_30 0 rppd w=2u l=193.2u
xrt2_31 rt2_30 rt2_31 0 rppd w=2u l=193.2u
xrt2_32 rt2_31 rt2_32 0 rppd w=2u l=193.2u
xrt2_33 rt2_32 rt2_33 0 rppd w=2u l=193.2u
xrt2_34 rt2_33 rt2_34 0 rppd w=2u l=193.2u
xrt2_35 rt2_34 rt2_35 0 rppd w=2u l=193.2u
xrt2_36 rt2_35 rt2_36 0 rppd w=2u l=193.2u
xrt2_37 rt2_36 rt2_37 0 rppd w=2u l=193.2u
xrt2_38 rt2_37 rt2_38 0 rppd w=2u l=193.2u
xrt2_39 rt2_38 rt2_39 0 rppd w=2u l=193.2u
xrt2_40 rt2_39 rt2_40 0 rppd w=2u l=193.2u
xrt2_41 rt2_40 rt2_41 0 rppd w=2u l=193.2u
xrt2_42 rt2_41 rt2_42 0 rppd w=2u l=193.2u
xrt2_43 rt2_42 rt2_43 0 rppd w=2u l=193.2u
xrt2_44 rt2_43 rt2_44 0 rppd w=2u l=193.2u
xrt2_45 rt2_44 rt2_45 0 rppd w=2u l=193.2u
xrt2_46 rt2_45 rt2_46 0 rppd w=2u l=193.2u
xrt2_47 rt2_46 rt2_47 0 rppd w=2u l=193.2u
xrt2_48 rt2_47 rt2_48 0 rppd w=2u l=193.2u
xrt2_49 rt2_48 0 0 rppd w=2u l=193.2u

* string currents, for the tap that a string without the tree would give
vsense_hi rt1_end hi 0
vsense_lo lo rt2_top 0

* code bits at vdd levels
vl5 l5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vl4 l4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vl3 l3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vl2 l2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vl1 l1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vl0 l0 0 {vdd*(code-2*floor(code/2))}
el5b l5b 0 vdd l5 1
el4b l4b 0 vdd l4 1
el3b l3b 0 vdd l3 1
el2b l2b 0 vdd l2 1
el1b l1b 0 vdd l1 1
el0b l0b 0 vdd l0 1

* test current into the buffer's gate node, zero but for the tree resistance
itest 0 vtrim {itest}

xdut vdd 0 hi lo vtap vtrim l5 l4 l3 l2 l1 l0 l5b l4b l3b l2b l1b l0b trim_level

.control
set noaskquit
set wr_singlescale
set wr_vecnames
let code = vector(64)
setscale code
let vtrim_v = vector(64)
let ideal_v = vector(64)
let vtap_v = vector(64)

* every code, against the tap of the same string with no leakage into it
let k = 0
while k < 64
  alterparam code = $&k
  reset
  op
  set run = $curplot
  setplot const
  let vtrim_v[k] = {$run}.v(vtrim)
  let r_top = ({$run}.v(vcore) - {$run}.v(hi)) / {$run}.i(vsense_hi)
  let r_bottom = {$run}.v(lo) / {$run}.i(vsense_lo)
  let r_segment = 2 * ({$run}.v(hi) - {$run}.v(lo)) / ({$run}.i(vsense_hi) + {$run}.i(vsense_lo)) / 63
  let ideal_v[k] = {$run}.v(vcore) * (r_bottom + k * r_segment) / (r_top + r_bottom + 63 * r_segment)
  let vtap_v[k] = {$run}.v(vtap)
  destroy $run
  let k = k + 1
end
wrdata trim_level_codes.txt vtrim_v ideal_v

let steps_mv = (vtrim_v[1,63] - vtrim_v[0,62]) * 1e3
let step_max_mv = vecmax(steps_mv)
let step_min_mv = vecmin(steps_mv)
let range_low_mv = (vtrim_v[0] - vtrim_v[32]) * 1e3
let range_high_mv = (vtrim_v[63] - vtrim_v[32]) * 1e3
let monotonic = 0
if step_min_mv > 0
  let monotonic = 1
end
let error_uv = vecmax(abs(vtrim_v - ideal_v)) * 1e6
let vtap_v_mid = vtap_v[32]
let vtrim_v_mid = vtrim_v[32]
let vtap_shift_uv = (vtap_v_mid - ideal_v[32]) * 1e6
echo "step_max_mv = $&step_max_mv"
echo "step_min_mv = $&step_min_mv"
echo "range_low_mv = $&range_low_mv"
echo "range_high_mv = $&range_high_mv"
echo "monotonic = $&monotonic"
echo "vtrim_error_uv = $&error_uv"
echo "vtap_v = $&vtap_v_mid"
echo "vtap_shift_uv = $&vtap_shift_uv"

* tree resistance at mid code, from 100 nA into VTRIM
alterparam code = 32
alterparam itest = 100n
reset
op
let tree_kohm = ((v(vtrim) - v(vtap)) - (vtrim_v_mid - vtap_v_mid)) / 100n / 1e3
echo "tree_kohm = $&tree_kohm"

* thermal noise of the tree alone, VTRIM against VTAP at mid code
alterparam itest = 0
reset
noise v(vtrim, vtap) vcore dec 20 1 1k 1
let tree_noise_uvrms = onoise_total * 1e6
echo "tree_noise_uvrms = $&tree_noise_uvrms"
.endc

.end
