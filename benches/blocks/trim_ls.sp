trim_ls and vddd_ok block bench: shifter states with VDDD applied, removed and absent, FORCE threshold and current
.include circuits/trim_ls.spice
.include circuits/vddd_ok.spice

.param code_s=85 code_l=42

* supply and bias stand-in for the core's vbp
vsup vsup 0 {vdd}
rsup vsup vdd 1
vidd vdd vdd_dut 0
xmp_bias vbp vbp vdd vdd sg13_hv_pmos w=12.5u l=20u
ibias vbp 0 1u

* vddd rises over 50 us, holds, and falls over 50 us, as a logic supply switched on and off
vvddd vddd_src 0 pwl(0 0 20u 0 70u {vddd} 150u {vddd} 200u 0 260u 0)
rvddd vddd_src vddd 10

* code pins follow vddd, as the register's outputs do, and are held high without vddd from 225 us, as a pin
* driven from outside could be, which the reset code must withstand
vhold hold 0 pwl(0 0 225u 0 226u {vddd})
bpins pin_drive 0 v=max(v(vddd), v(hold))
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}
es6 p_s6 0 pin_drive 0 {bit(code_s, 6)}
es5 p_s5 0 pin_drive 0 {bit(code_s, 5)}
es4 p_s4 0 pin_drive 0 {bit(code_s, 4)}
es3 p_s3 0 pin_drive 0 {bit(code_s, 3)}
es2 p_s2 0 pin_drive 0 {bit(code_s, 2)}
es1 p_s1 0 pin_drive 0 {bit(code_s, 1)}
es0 p_s0 0 pin_drive 0 {bit(code_s, 0)}
el5 p_l5 0 pin_drive 0 {bit(code_l, 5)}
el4 p_l4 0 pin_drive 0 {bit(code_l, 4)}
el3 p_l3 0 pin_drive 0 {bit(code_l, 3)}
el2 p_l2 0 pin_drive 0 {bit(code_l, 2)}
el1 p_l1 0 pin_drive 0 {bit(code_l, 1)}
el0 p_l0 0 pin_drive 0 {bit(code_l, 0)}
rs6 p_s6 s6in 1k
rs5 p_s5 s5in 1k
rs4 p_s4 s4in 1k
rs3 p_s3 s3in 1k
rs2 p_s2 s2in 1k
rs1 p_s1 s1in 1k
rs0 p_s0 s0in 1k
rl5 p_l5 l5in 1k
rl4 p_l4 l4in 1k
rl3 p_l3 l3in 1k
rl2 p_l2 l2in 1k
rl1 p_l1 l1in 1k
rl0 p_l0 l0in 1k

xok vdd_dut 0 vddd force enable vddd_ok
xls vdd_dut 0 vddd force enable s6in s5in s4in s3in s2in s1in s0in l5in l4in l3in l2in l1in l0in
+ s6 s5 s4 s3 s2 s1 s0 s6b s5b s4b s3b s2b s1b s0b
+ l5 l4 l3 l2 l1 l0 l5b l4b l3b l2b l1b l0b trim_ls

.csparam vdd_v={vdd}

.control
option method=gear
save v(vddd) v(force) i(vidd) v(s6) v(s5) v(s4) v(s3) v(s2) v(s1) v(s0) v(l5) v(l4) v(l3) v(l2) v(l1) v(l0)
+ v(s6b) v(s0b) v(l5b) v(l0b)
tran 100n 260u 0 500n

* codes read back as VDD-level bits, while VDDD is on and after it is removed
let half = vdd_v/2
meas tran s6_on find v(s6) at=140u
meas tran s5_on find v(s5) at=140u
meas tran s4_on find v(s4) at=140u
meas tran s3_on find v(s3) at=140u
meas tran s2_on find v(s2) at=140u
meas tran s1_on find v(s1) at=140u
meas tran s0_on find v(s0) at=140u
meas tran l5_on find v(l5) at=140u
meas tran l4_on find v(l4) at=140u
meas tran l3_on find v(l3) at=140u
meas tran l2_on find v(l2) at=140u
meas tran l1_on find v(l1) at=140u
meas tran l0_on find v(l0) at=140u
meas tran s6_off find v(s6) at=220u
meas tran s5_off find v(s5) at=220u
meas tran s4_off find v(s4) at=220u
meas tran s3_off find v(s3) at=220u
meas tran s2_off find v(s2) at=220u
meas tran s1_off find v(s1) at=220u
meas tran s0_off find v(s0) at=220u
meas tran l5_off find v(l5) at=220u
meas tran l4_off find v(l4) at=220u
meas tran l3_off find v(l3) at=220u
meas tran l2_off find v(l2) at=220u
meas tran l1_off find v(l1) at=220u
meas tran l0_off find v(l0) at=220u
meas tran s6_start find v(s6) at=19u
meas tran s0_start find v(s0) at=19u
let slope_on = 64*(s6_on gt half) + 32*(s5_on gt half) + 16*(s4_on gt half) + 8*(s3_on gt half) + 4*(s2_on gt half) + 2*(s1_on gt half) + 1*(s0_on gt half)
let level_on = 32*(l5_on gt half) + 16*(l4_on gt half) + 8*(l3_on gt half) + 4*(l2_on gt half) + 2*(l1_on gt half) + 1*(l0_on gt half)
meas tran s6_held find v(s6) at=255u
meas tran s5_held find v(s5) at=255u
meas tran s0_held find v(s0) at=255u
meas tran s0b_held find v(s0b) at=255u
meas tran l5_held find v(l5) at=255u
meas tran l0_held find v(l0) at=255u
meas tran l0b_held find v(l0b) at=255u
let held_reset = (s6_held gt half) * (s5_held lt half) * (s0_held lt half) * (s0b_held gt half) * (l5_held gt half) * (l0_held lt half) * (l0b_held gt half)
echo held_reset = $&held_reset
let slope_off = 64*(s6_off gt half) + 32*(s5_off gt half) + 16*(s4_off gt half) + 8*(s3_off gt half) + 4*(s2_off gt half) + 2*(s1_off gt half) + 1*(s0_off gt half)
let level_off = 32*(l5_off gt half) + 16*(l4_off gt half) + 8*(l3_off gt half) + 4*(l2_off gt half) + 2*(l1_off gt half) + 1*(l0_off gt half)
echo slope_on = $&slope_on
echo level_on = $&level_on
echo slope_off = $&slope_off
echo level_off = $&level_off
echo s6_start_v = $&s6_start
echo s0_start_v = $&s0_start

* force releases on the rising vddd and returns on the falling one
meas tran vddd_release find v(vddd) when v(force)=half fall=1
meas tran vddd_return find v(vddd) when v(force)=half rise=1 from=150u

* supply current of both blocks through vidd, the bias stand-in apart, with vddd on and absent
meas tran idd_on avg i(vidd) from=120u to=140u
meas tran idd_off avg i(vidd) from=230u to=250u
let idd_on_na = idd_on*1e9
let idd_off_na = idd_off*1e9
echo idd_on_na = $&idd_on_na
echo idd_off_na = $&idd_off_na
.endc
.end
