* one latch a bit: a set IN pulls qb low, a clear IN pulls q low through the vddd inverter, and the
* cross-coupled pmos hold the state, so no current flows once settled
* FORCE_Q and FORCE_QB pull one side low while VDDD is absent; the side that is not forced has its gate on VSS
* ENABLE, the complement of FORCE, opens the input pull-downs, so that a code pin left high without VDDD cannot
* pull the other side low against the force
.subckt trim_ls_bit VDD VSS VDDD IN ENABLE FORCE_Q FORCE_QB Q QB

* input inverter on vddd
xmp_in in_b IN VDDD VDDD sg13_hv_pmos w=2u l=0.5u  $ static, sized only to switch at 1.08 V
xmn_in in_b IN VSS VSS sg13_hv_nmos w=1u l=0.6u  $ static

* latch
xmp_q Q QB VDD VDD sg13_hv_pmos w=0.5u l=4u  $ weak, so a pull-down at 1.08 V of gate drive wins at ss and -20 C
xmp_qb QB Q VDD VDD sg13_hv_pmos w=0.5u l=4u  $ same as xmp_q
xmn_set QB IN set_en VSS sg13_hv_nmos w=4u l=0.6u  $ strong against xmp_qb with VDDD gate drive
xmn_clear Q in_b clear_en VSS sg13_hv_nmos w=4u l=0.6u  $ same as xmn_set
xmn_set_en set_en ENABLE VSS VSS sg13_hv_nmos w=4u l=0.6u  $ full VDD gate drive, a small share of the pull-down's resistance
xmn_clear_en clear_en ENABLE VSS VSS sg13_hv_nmos w=4u l=0.6u  $ same as xmn_set_en

* reset force
xmn_force_q Q FORCE_Q VSS VSS sg13_hv_nmos w=1u l=0.6u  $ full VDD gate drive, holds the reset side while ENABLE keeps the inputs open
xmn_force_qb QB FORCE_QB VSS VSS sg13_hv_nmos w=1u l=0.6u  $ same as xmn_force_q

* estimated wire loads
cw_in_b in_b VSS 2f
cw_set_en set_en VSS 2f
cw_clear_en clear_en VSS 2f
cw_q Q VSS 5f
cw_qb QB VSS 5f
.ends trim_ls_bit

* 13 static level shifters from VDDD logic to VDD, S for the slope code and L for the level code
* FORCE high holds the reset code, slope 1000000 and level 100000, and ENABLE, its complement, opens the inputs
.subckt trim_ls VDD VSS VDDD FORCE ENABLE SLOPE6 SLOPE5 SLOPE4 SLOPE3 SLOPE2 SLOPE1 SLOPE0
+ LEVEL5 LEVEL4 LEVEL3 LEVEL2 LEVEL1 LEVEL0
+ S6 S5 S4 S3 S2 S1 S0 S6B S5B S4B S3B S2B S1B S0B
+ L5 L4 L3 L2 L1 L0 L5B L4B L3B L2B L1B L0B

* slope code, reset 1000000
xls_s6 VDD VSS VDDD SLOPE6 ENABLE VSS FORCE S6 S6B trim_ls_bit
xls_s5 VDD VSS VDDD SLOPE5 ENABLE FORCE VSS S5 S5B trim_ls_bit
xls_s4 VDD VSS VDDD SLOPE4 ENABLE FORCE VSS S4 S4B trim_ls_bit
xls_s3 VDD VSS VDDD SLOPE3 ENABLE FORCE VSS S3 S3B trim_ls_bit
xls_s2 VDD VSS VDDD SLOPE2 ENABLE FORCE VSS S2 S2B trim_ls_bit
xls_s1 VDD VSS VDDD SLOPE1 ENABLE FORCE VSS S1 S1B trim_ls_bit
xls_s0 VDD VSS VDDD SLOPE0 ENABLE FORCE VSS S0 S0B trim_ls_bit

* level code, reset 100000
xls_l5 VDD VSS VDDD LEVEL5 ENABLE VSS FORCE L5 L5B trim_ls_bit
xls_l4 VDD VSS VDDD LEVEL4 ENABLE FORCE VSS L4 L4B trim_ls_bit
xls_l3 VDD VSS VDDD LEVEL3 ENABLE FORCE VSS L3 L3B trim_ls_bit
xls_l2 VDD VSS VDDD LEVEL2 ENABLE FORCE VSS L2 L2B trim_ls_bit
xls_l1 VDD VSS VDDD LEVEL1 ENABLE FORCE VSS L1 L1B trim_ls_bit
xls_l0 VDD VSS VDDD LEVEL0 ENABLE FORCE VSS L0 L0B trim_ls_bit
.ends trim_ls
