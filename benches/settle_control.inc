* settles the whole circuit by a transient from the supply ramp, then reloads it with the guesses of benches/settle.inc set to its last point
* an ac or noise analysis after a transient operating point reads wrong, so the bench solves an ordinary operating point next
* the solver goes back to Sparse for the analyses after the transient, because KLU breaks .noise
.include benches/klu.inc
tran 20n 100u 99u 20n uic
option sparse
let last = length(time) - 1
let settled = v(xdut.c1)[last]
alterparam ns_c1 = $&settled
let settled = v(xdut.c2)[last]
alterparam ns_c2 = $&settled
let settled = v(xdut.c3)[last]
alterparam ns_c3 = $&settled
let settled = v(xdut.d2)[last]
alterparam ns_d2 = $&settled
let settled = v(xdut.dref)[last]
alterparam ns_dref = $&settled
let settled = v(xdut.e3)[last]
alterparam ns_e3 = $&settled
let settled = v(xdut.nbias)[last]
alterparam ns_nbias = $&settled
let settled = v(xdut.vbg)[last]
alterparam ns_vbg = $&settled
let settled = v(xdut.vbp)[last]
alterparam ns_vbp = $&settled
let settled = v(xdut.vcas)[last]
alterparam ns_vcas = $&settled
let settled = v(xdut.vgp)[last]
alterparam ns_vgp = $&settled
let settled = v(xdut.vgpc)[last]
alterparam ns_vgpc = $&settled
let settled = v(xdut.xamp.dref_low)[last]
alterparam ns_amp_dref_low = $&settled
let settled = v(xdut.xamp.fold_out)[last]
alterparam ns_amp_fold_out = $&settled
let settled = v(xdut.xamp.fold_ref)[last]
alterparam ns_amp_fold_ref = $&settled
let settled = v(xdut.xamp.mir)[last]
alterparam ns_amp_mir = $&settled
let settled = v(xdut.xamp.pbias)[last]
alterparam ns_amp_pbias = $&settled
let settled = v(xdut.xamp.pcas)[last]
alterparam ns_amp_pcas = $&settled
let settled = v(xdut.xamp.tail)[last]
alterparam ns_amp_tail = $&settled
let settled = v(xdut.xamp.gp)[last]
alterparam ns_amp_gp = $&settled
let settled = v(xdut.xamp.gn)[last]
alterparam ns_amp_gn = $&settled
let settled = v(xdut.xamp.follow_replica)[last]
alterparam ns_amp_follow_replica = $&settled
let settled = v(xdut.xamp.vfollow)[last]
alterparam ns_amp_vfollow = $&settled
let settled = v(xdut.xbuffer.d1)[last]
alterparam ns_buffer_d1 = $&settled
let settled = v(xdut.xbuffer.fb)[last]
alterparam ns_buffer_fb = $&settled
let settled = v(xdut.xbuffer.gate_n)[last]
alterparam ns_buffer_gate_n = $&settled
let settled = v(xdut.xbuffer.gate_p)[last]
alterparam ns_buffer_gate_p = $&settled
let settled = v(xdut.xbuffer.mid)[last]
alterparam ns_buffer_mid = $&settled
let settled = v(xdut.xbuffer.range_b)[last]
alterparam ns_buffer_range_b = $&settled
let settled = v(xdut.xbuffer.range_on)[last]
alterparam ns_buffer_range_on = $&settled
let settled = v(xdut.xbuffer.schmitt_n)[last]
alterparam ns_buffer_schmitt_n = $&settled
let settled = v(xdut.xbuffer.schmitt_out)[last]
alterparam ns_buffer_schmitt_out = $&settled
let settled = v(xdut.xbuffer.schmitt_p)[last]
alterparam ns_buffer_schmitt_p = $&settled
let settled = v(xdut.xbuffer.tail)[last]
alterparam ns_buffer_tail = $&settled
let settled = v(xdut.xbuffer.vbn)[last]
alterparam ns_buffer_vbn = $&settled
let settled = v(xdut.xbuffer.vbn_ab)[last]
alterparam ns_buffer_vbn_ab = $&settled
let settled = v(xdut.xbuffer.vbp_ab)[last]
alterparam ns_buffer_vbp_ab = $&settled
let settled = v(xdut.xbuffer.vref_c)[last]
alterparam ns_buffer_vref_c = $&settled
let settled = v(xdut.xbuffer.vstn)[last]
alterparam ns_buffer_vstn = $&settled
let settled = v(xdut.xbuffer.vstn_c)[last]
alterparam ns_buffer_vstn_c = $&settled
let settled = v(xdut.xbuffer.vstp)[last]
alterparam ns_buffer_vstp = $&settled
let settled = v(xdut.xbuffer.well)[last]
alterparam ns_buffer_well = $&settled
let settled = v(xdut.xcurv.dref)[last]
alterparam ns_curv_dref = $&settled
let settled = v(xdut.xcurv.ota_d)[last]
alterparam ns_curv_ota_d = $&settled
let settled = v(xdut.xcurv.pcas_copy)[last]
alterparam ns_curv_pcas_copy = $&settled
let settled = v(xdut.xcurv.pcas_ref)[last]
alterparam ns_curv_pcas_ref = $&settled
let settled = v(xdut.xcurv.tail)[last]
alterparam ns_curv_tail = $&settled
let settled = v(xdut.xcurv.vgn)[last]
alterparam ns_curv_vgn = $&settled
let settled = v(xdut.xcurv.vgp_mirror)[last]
alterparam ns_curv_vgp_mirror = $&settled
let settled = v(xdut.xloads.nbp)[last]
alterparam ns_loads_nbp = $&settled
let settled = v(xdut.xloads.pa)[last]
alterparam ns_loads_pa = $&settled
let settled = v(xdut.xloads.pb)[last]
alterparam ns_loads_pb = $&settled
let settled = v(xdut.xstart.kick)[last]
alterparam ns_start_kick = $&settled
let settled = v(xdut.xstart.run)[last]
alterparam ns_start_run = $&settled
let settled = v(xdut.xstart.run_b)[last]
alterparam ns_start_run_b = $&settled
reset
