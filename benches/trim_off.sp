caduceusref whole circuit: trim code held at reset while VDDD is absent, and after VDDD is removed from a trimmed part

.include circuits/caduceusref.spice

* supply ramp from 0 V in 10 us, range low
vsupply vdd_src 0 pwl(0 0 10u {vdd})
rsupply vdd_src vdd 1
rrange range 0 1k

* vddd absent until 60 us, on until 130 us, then removed
vvddd vddd_src 0 pwl(0 0 60u 0 70u {vddd} 130u {vddd} 140u 0)
rvddd vddd_src vddd 10

* code pins follow vddd with slope 0111111 and level 011111, so that every shifter flips from its reset value
* when vddd comes and back when it goes; the reset code itself is the mid code, the untrimmed design
vnew new 0 dc 1
bslope6 slope6_src 0 v=v(vddd)*(1-v(new))
bslope_low slope_low_src 0 v=v(vddd)*v(new)
blevel5 level5_src 0 v=v(vddd)*(1-v(new))
blevel_low level_low_src 0 v=v(vddd)*v(new)
rslope6 slope6_src slope6 1k
rslope5 slope_low_src slope5 1k
rslope4 slope_low_src slope4 1k
rslope3 slope_low_src slope3 1k
rslope2 slope_low_src slope2 1k
rslope1 slope_low_src slope1 1k
rslope0 slope_low_src slope0 1k
rlevel5 level5_src level5 1k
rlevel4 level_low_src level4 1k
rlevel3 level_low_src level3 1k
rlevel2 level_low_src level2 1k
rlevel1 level_low_src level1 1k
rlevel0 level_low_src level0 1k

xdut vdd 0 range vref vddd slope6 slope5 slope4 slope3 slope2 slope1 slope0 level5 level4 level3 level2 level1 level0 caduceusref
cload vref 0 100p

.csparam vdd_v={vdd}

.control
option method=gear
save v(vref) i(vsupply) v(xdut.s6) v(xdut.s5) v(xdut.s4) v(xdut.s3) v(xdut.s2) v(xdut.s1) v(xdut.s0)
+ v(xdut.s6b) v(xdut.s5b) v(xdut.s4b) v(xdut.s3b) v(xdut.s2b) v(xdut.s1b) v(xdut.s0b)
+ v(xdut.l5) v(xdut.l4) v(xdut.l3) v(xdut.l2) v(xdut.l1) v(xdut.l0)
+ v(xdut.l5b) v(xdut.l4b) v(xdut.l3b) v(xdut.l2b) v(xdut.l1b) v(xdut.l0b)
.include benches/klu.inc
tran 200n 200u 0 200n

* vref and supply current without vddd from power-up, at the new code, and after vddd is removed
meas tran vref_absent avg v(vref) from=45u to=60u
meas tran vref_code avg v(vref) from=115u to=130u
meas tran vref_removed avg v(vref) from=185u to=200u
meas tran idd_absent avg i(vsupply) from=45u to=60u
meas tran idd_code avg i(vsupply) from=115u to=130u
meas tran idd_removed avg i(vsupply) from=185u to=200u

* every shifter against its reset rail without vddd: s6, l5 and the other bits' complements high
let rail_error = 0
foreach node s6 l5 s5b s4b s3b s2b s1b s0b l4b l3b l2b l1b l0b
  meas tran high_absent find v(xdut.$node) at=55u
  meas tran high_removed find v(xdut.$node) at=195u
  let rail_error = max(rail_error, max(abs(high_absent - vdd_v), abs(high_removed - vdd_v)))
end
foreach node s6b l5b s5 s4 s3 s2 s1 s0 l4 l3 l2 l1 l0
  meas tran low_absent find v(xdut.$node) at=55u
  meas tran low_removed find v(xdut.$node) at=195u
  let rail_error = max(rail_error, max(abs(low_absent), abs(low_removed)))
end
echo shifter_rail_error_v = $&rail_error

* without vddd the code is the reset code, the mid code of the untrimmed design, from power-up and after removal alike
let untrimmed_error = 1e3*abs(vref_removed - vref_absent)
echo untrimmed_error_mv = $&untrimmed_error
let code_step = 1e3*(vref_code - vref_absent)
echo code_step_mv = $&code_step
let idd_rise = -1e6*(idd_removed - idd_absent)
echo idd_rise_ua = $&idd_rise
let idd_removed_ua = -1e6*idd_removed
echo idd_removed_ua = $&idd_removed_ua
.endc

.end
