* guesses for the operating point, set from a settled transient by benches/settle_control.inc
* the resistor strings and the core's own nets are left to the solver
.param ns_c1=0 ns_c2=0 ns_c3=0 ns_d2=0 ns_dref=0 ns_e3=0
+ ns_nbias=0 ns_vbg=0 ns_vbp=0 ns_vcas=0 ns_vgp=0 ns_vgpc=0
+ ns_amp_dref_low=0 ns_amp_fold_out=0 ns_amp_fold_ref=0 ns_amp_mir=0 ns_amp_pbias=0 ns_amp_pcas=0
+ ns_amp_tail=0 ns_amp_gp=0 ns_amp_gn=0 ns_amp_follow_replica=0 ns_amp_vfollow=0 ns_buffer_d1=0
+ ns_buffer_fb=0 ns_buffer_gate_n=0 ns_buffer_gate_p=0 ns_buffer_mid=0 ns_buffer_range_b=0 ns_buffer_range_on=0
+ ns_buffer_schmitt_n=0 ns_buffer_schmitt_out=0 ns_buffer_schmitt_p=0 ns_buffer_tail=0 ns_buffer_vbn=0 ns_buffer_vbn_ab=0 ns_buffer_vbp_ab=0 ns_buffer_vref_c=0 ns_buffer_vstn=0
+ ns_buffer_vstn_c=0 ns_buffer_vstp=0 ns_buffer_well=0 ns_curv_dref=0 ns_curv_ota_d=0 ns_curv_pcas_copy=0
+ ns_curv_pcas_ref=0 ns_curv_tail=0 ns_curv_vgn=0 ns_curv_vgp_mirror=0 ns_loads_nbp=0
+ ns_loads_pa=0 ns_loads_pb=0 ns_start_kick=0 ns_start_run=0 ns_start_run_b=0
.nodeset v(xdut.c1)={ns_c1}
.nodeset v(xdut.c2)={ns_c2}
.nodeset v(xdut.c3)={ns_c3}
.nodeset v(xdut.d2)={ns_d2}
.nodeset v(xdut.dref)={ns_dref}
.nodeset v(xdut.e3)={ns_e3}
.nodeset v(xdut.nbias)={ns_nbias}
.nodeset v(xdut.vbg)={ns_vbg}
.nodeset v(xdut.vbp)={ns_vbp}
.nodeset v(xdut.vcas)={ns_vcas}
.nodeset v(xdut.vgp)={ns_vgp}
.nodeset v(xdut.vgpc)={ns_vgpc}
.nodeset v(xdut.xamp.dref_low)={ns_amp_dref_low}
.nodeset v(xdut.xamp.fold_out)={ns_amp_fold_out}
.nodeset v(xdut.xamp.fold_ref)={ns_amp_fold_ref}
.nodeset v(xdut.xamp.mir)={ns_amp_mir}
.nodeset v(xdut.xamp.pbias)={ns_amp_pbias}
.nodeset v(xdut.xamp.pcas)={ns_amp_pcas}
.nodeset v(xdut.xamp.tail)={ns_amp_tail}
.nodeset v(xdut.xamp.gp)={ns_amp_gp}
.nodeset v(xdut.xamp.gn)={ns_amp_gn}
.nodeset v(xdut.xamp.follow_replica)={ns_amp_follow_replica}
.nodeset v(xdut.xamp.vfollow)={ns_amp_vfollow}
.nodeset v(xdut.xbuffer.d1)={ns_buffer_d1}
.nodeset v(xdut.xbuffer.fb)={ns_buffer_fb}
.nodeset v(xdut.xbuffer.gate_n)={ns_buffer_gate_n}
.nodeset v(xdut.xbuffer.gate_p)={ns_buffer_gate_p}
.nodeset v(xdut.xbuffer.mid)={ns_buffer_mid}
.nodeset v(xdut.xbuffer.range_b)={ns_buffer_range_b}
.nodeset v(xdut.xbuffer.range_on)={ns_buffer_range_on}
.nodeset v(xdut.xbuffer.schmitt_n)={ns_buffer_schmitt_n}
.nodeset v(xdut.xbuffer.schmitt_out)={ns_buffer_schmitt_out}
.nodeset v(xdut.xbuffer.schmitt_p)={ns_buffer_schmitt_p}
.nodeset v(xdut.xbuffer.tail)={ns_buffer_tail}
.nodeset v(xdut.xbuffer.vbn)={ns_buffer_vbn}
.nodeset v(xdut.xbuffer.vbn_ab)={ns_buffer_vbn_ab}
.nodeset v(xdut.xbuffer.vbp_ab)={ns_buffer_vbp_ab}
.nodeset v(xdut.xbuffer.vref_c)={ns_buffer_vref_c}
.nodeset v(xdut.xbuffer.vstn)={ns_buffer_vstn}
.nodeset v(xdut.xbuffer.vstn_c)={ns_buffer_vstn_c}
.nodeset v(xdut.xbuffer.vstp)={ns_buffer_vstp}
.nodeset v(xdut.xbuffer.well)={ns_buffer_well}
.nodeset v(xdut.xcurv.dref)={ns_curv_dref}
.nodeset v(xdut.xcurv.ota_d)={ns_curv_ota_d}
.nodeset v(xdut.xcurv.pcas_copy)={ns_curv_pcas_copy}
.nodeset v(xdut.xcurv.pcas_ref)={ns_curv_pcas_ref}
.nodeset v(xdut.xcurv.tail)={ns_curv_tail}
.nodeset v(xdut.xcurv.vgn)={ns_curv_vgn}
.nodeset v(xdut.xcurv.vgp_mirror)={ns_curv_vgp_mirror}
.nodeset v(xdut.xloads.nbp)={ns_loads_nbp}
.nodeset v(xdut.xloads.pa)={ns_loads_pa}
.nodeset v(xdut.xloads.pb)={ns_loads_pb}
.nodeset v(xdut.xstart.kick)={ns_start_kick}
.nodeset v(xdut.xstart.run)={ns_start_run}
.nodeset v(xdut.xstart.run_b)={ns_start_run_b}
