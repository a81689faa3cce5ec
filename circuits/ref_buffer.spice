* at tt: tail 3 uA, floating class-ab branch 1 uA, nmos reference and two stacks 1 uA each, output quiescent 33 uA, divider 1 uA (2 uA at 2.048 V), 40 uA in all
* at tt: tail and well 1.77 V, d1 0.74 V, gate_n 0.73 V, gate_p 2.53 V, vbn 0.87 V, vbn_ab 1.62 V, vbp_ab 1.37 V, mid at VREF/2

.subckt ref_buffer VDD VSS VTAP VREF VSENSE RANGE VGP VGPC

* range input
* schmitt trigger on long devices, so that RANGE held at any level draws about 1 uA at most
xmp_schmitt_a schmitt_p RANGE VDD VDD sg13_hv_pmos w=0.5u l=20u  $ long, bounds the current through the upper stack near 1 uA
xmp_schmitt_b schmitt_out RANGE schmitt_p VDD sg13_hv_pmos w=0.5u l=20u  $ same as xmp_schmitt_a
xmn_schmitt_b schmitt_out RANGE schmitt_n VSS sg13_hv_nmos w=0.3u l=20u  $ long, bounds the current through the lower stack near 1 uA
xmn_schmitt_a schmitt_n RANGE VSS VSS sg13_hv_nmos w=0.3u l=20u  $ same as xmn_schmitt_b
xmp_schmitt_fb VSS schmitt_out schmitt_p VDD sg13_hv_pmos w=0.5u l=50u  $ weak against the stack, sets the falling threshold near 0.39 VDD
xmn_schmitt_fb VDD schmitt_out schmitt_n VSS sg13_hv_nmos w=0.3u l=50u  $ weak against the stack, sets the rising threshold near 0.54 VDD

* range decode
xmp_inv_a range_on schmitt_out VDD VDD sg13_hv_pmos w=2u l=0.5u  $ static logic, size irrelevant
xmn_inv_a range_on schmitt_out VSS VSS sg13_hv_nmos w=1u l=0.6u  $ 0.6 um, the least length at which the kit rates the nmos for the full supply
xmp_inv_b range_b range_on VDD VDD sg13_hv_pmos w=2u l=0.5u
xmn_inv_b range_b range_on VSS VSS sg13_hv_nmos w=1u l=0.6u

* feedback divider
xrf1 VSENSE mid VSS rppd w=0.5u l=960u  $ 500k, 1 uA at 1.024 V, current enters terminal 1
xrf2 mid VSS VSS rppd w=0.5u l=960u  $ equal to xrf1 for an exact gain of 2
xcf_zero VSENSE mid cap_cmim w=40u l=40u  $ 2.4 pF puts a zero on the pole of 250k and the fb gate, +14 deg at gain 2

* inverting input select
* both gates pass 1.024 V and carry no dc current, so the gains stay exact
xmn_sel_sense VSENSE range_b fb VSS sg13_hv_nmos w=4u l=0.6u  $ on-resistance a few kohm, far above crossover with the fb gate
xmp_sel_sense VSENSE range_on fb VDD sg13_hv_pmos w=4u l=0.5u
xmn_sel_mid mid range_on fb VSS sg13_hv_nmos w=4u l=0.6u
xmp_sel_mid mid range_b fb VDD sg13_hv_pmos w=4u l=0.5u

* input stage
xmp_tail_1 tail VGP VDD VDD sg13_hv_pmos w=12.5u l=20u  $ three units, 3 uA, no cascode to keep 0.8 V of headroom at 2.7 V
xmp_tail_2 tail VGP VDD VDD sg13_hv_pmos w=12.5u l=20u
xmp_tail_3 tail VGP VDD VDD sg13_hv_pmos w=12.5u l=20u
xmp_in_fb d1 fb tail well sg13_hv_pmos w=80u l=10u ng=8  $ 800 um2 for flicker and 0.2 mV offset, weak inversion, gm 20 uS
xmp_in_tap gate_n VTAP tail well sg13_hv_pmos w=80u l=10u ng=8  $ same as xmp_in_fb
xmn_load_d d1 d1 VSS VSS sg13_hv_nmos w=20u l=20u  $ 400 um2, gm 14 uS, keeps the mirror pole well above crossover
xmn_load_o gate_n d1 VSS VSS sg13_hv_nmos w=20u l=20u  $ same as xmn_load_d

* pair well filter
* the shared well follows the tail at dc but is held by xc_well above 100 kHz, so neither VDD ripple nor the tail swing reaches the high-ohmic mid and VTAP nodes through the gate-to-well capacitance
xr_well tail well VSS rppd w=0.5u l=480u  $ 250k, no dc current, settles the well within 10 us
xc_well well VSS cap_cmim w=60u l=60u  $ 5.4 pF, corner near 120 kHz

* nmos bias reference
xmp_ref vref_c VGP VDD VDD sg13_hv_pmos w=12.5u l=20u  $ one unit, 1 uA
xmp_ref_c vbn VGPC vref_c VDD sg13_hv_pmos w=12.5u l=2u  $ cascode of the unit
xmn_ref vbn vbn VSS VSS sg13_hv_nmos w=5u l=20u  $ long and low gm, matches the sinks below

* floating class-ab branch
xmp_float gate_p VGP VDD VDD sg13_hv_pmos w=12.5u l=20u  $ one unit, 1 uA, low current keeps its noise small at gate_n
xmp_ab gate_n vbp_ab gate_p VDD sg13_hv_pmos w=2u l=2u  $ 0.5 uA, half of xmp_stp_ab at equal density
xmn_ab gate_p vbn_ab gate_n VSS sg13_hv_nmos w=1u l=2u  $ 0.5 uA, half of xmn_stn_ab at equal density
xmn_float gate_n vbn VSS VSS sg13_hv_nmos w=5u l=20u  $ returns the 1 uA of xmp_float, mirrors xmn_ref

* class-ab gate bias stacks
xmp_stn vstn_c VGP VDD VDD sg13_hv_pmos w=12.5u l=20u  $ one unit, 1 uA
xmp_stn_c vbn_ab VGPC vstn_c VDD sg13_hv_pmos w=12.5u l=2u  $ cascode of the unit
xmn_stn_ab vbn_ab vbn_ab vstn VSS sg13_hv_nmos w=2u l=2u  $ replica of xmn_ab
xmn_stn_out vstn vstn VSS VSS sg13_hv_nmos w=1u l=1u  $ 1 to 35 with xmn_out, quiescent about 33 uA
xmp_stp_out vstp vstp VDD VDD sg13_hv_pmos w=2.5u l=1u  $ 1 to 36 with xmp_out
xmp_stp_ab vbp_ab vbp_ab vstp VDD sg13_hv_pmos w=4u l=2u  $ replica of xmp_ab
xmn_stp vbp_ab vbn VSS VSS sg13_hv_nmos w=5u l=20u  $ 1 uA, mirrors xmn_ref

* output stage
xmp_out VREF gate_p VDD VDD sg13_hv_pmos w=90u l=1u ng=18  $ sources 0.5 mA at 2.048 V from 2.7 V with VSG 1.3 V at ss, -20 C
xmn_out VREF gate_n VSS VSS sg13_hv_nmos w=35u l=1u ng=7  $ sinks 0.5 mA at 1.024 V, gm 0.39 mS at quiescent
xcm VREF gate_n cap_cmim w=113u l=113u  $ 19 pF, crossover near 150 kHz at gain 1 at tt, on gate_n because moving part of it behind the floating pair lost 15 deg while sourcing
xcm_p VREF gate_p cap_cmim w=26u l=26u  $ 1 pF, damps the ringing near 3.7 MHz that the output stage showed while sourcing 0.5 mA

* estimated wire loads
cw_schmitt_p schmitt_p VSS 5f
cw_schmitt_n schmitt_n VSS 5f
cw_schmitt_out schmitt_out VSS 5f
cw_range_b range_b VSS 5f
cw_range_on range_on VSS 5f
cw_mid mid VSS 10f
cw_fb fb VSS 5f
cw_tail tail VSS 5f
cw_well well VSS 5f
cw_d1 d1 VSS 5f
cw_gate_n gate_n VSS 10f
cw_gate_p gate_p VSS 10f
cw_vref_c vref_c VSS 5f
cw_vbn vbn VSS 10f
cw_vstn_c vstn_c VSS 5f
cw_vbn_ab vbn_ab VSS 5f
cw_vstn vstn VSS 5f
cw_vstp vstp VSS 5f
cw_vbp_ab vbp_ab VSS 5f

.ends ref_buffer
