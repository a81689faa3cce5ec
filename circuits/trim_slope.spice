* units are repeated rather than multiplied, so that each draws its own mismatch
* tt: mid code 1.37 uA into E, one lsb 21.4 nA, and 2.72 uA from VDD at every code, every unit at the core mirror's density
* gate area on VGP 1196 um2 (29 units of 2.062 um by 20 um), on VGPC 60 um2
* a bit's current never leaves its cascode, so the bit's switches only steer it between E and the dump
.subckt trim_slope VDD VSS VGP VGPC E S6 S5 S4 S3 S2 S1 S0 S6B S5B S4B S3B S2B S1B S0B

* bit 6, mid code
xmp_src6_1 n6 VGP VDD VDD sg13_hv_pmos w=2.062u l=20u  $ 8 units, so the mid current is 8 x w / 100u of a mirror leg, retuned by w in every unit and stack alike
xmp_src6_2 n6 VGP VDD VDD sg13_hv_pmos w=2.062u l=20u
xmp_src6_3 n6 VGP VDD VDD sg13_hv_pmos w=2.062u l=20u
xmp_src6_4 n6 VGP VDD VDD sg13_hv_pmos w=2.062u l=20u
xmp_src6_5 n6 VGP VDD VDD sg13_hv_pmos w=2.062u l=20u
xmp_src6_6 n6 VGP VDD VDD sg13_hv_pmos w=2.062u l=20u
xmp_src6_7 n6 VGP VDD VDD sg13_hv_pmos w=2.062u l=20u
xmp_src6_8 n6 VGP VDD VDD sg13_hv_pmos w=2.062u l=20u
xmp_casc6_1 d6 VGPC n6 VDD sg13_hv_pmos w=1.031u l=2u  $ half the unit's width at 2 um, the mirror cascode's density
xmp_casc6_2 d6 VGPC n6 VDD sg13_hv_pmos w=1.031u l=2u
xmp_casc6_3 d6 VGPC n6 VDD sg13_hv_pmos w=1.031u l=2u
xmp_casc6_4 d6 VGPC n6 VDD sg13_hv_pmos w=1.031u l=2u
xmp_casc6_5 d6 VGPC n6 VDD sg13_hv_pmos w=1.031u l=2u
xmp_casc6_6 d6 VGPC n6 VDD sg13_hv_pmos w=1.031u l=2u
xmp_casc6_7 d6 VGPC n6 VDD sg13_hv_pmos w=1.031u l=2u
xmp_casc6_8 d6 VGPC n6 VDD sg13_hv_pmos w=1.031u l=2u
xmp_on6 E S6B d6 VDD sg13_hv_pmos w=1u l=1u
xmp_dump6 VSS S6 d6 VDD sg13_hv_pmos w=1u l=1u

* bit 5
xmp_src5_1 n5 VGP VDD VDD sg13_hv_pmos w=2.062u l=20u  $ 4 units
xmp_src5_2 n5 VGP VDD VDD sg13_hv_pmos w=2.062u l=20u
xmp_src5_3 n5 VGP VDD VDD sg13_hv_pmos w=2.062u l=20u
xmp_src5_4 n5 VGP VDD VDD sg13_hv_pmos w=2.062u l=20u
xmp_casc5_1 d5 VGPC n5 VDD sg13_hv_pmos w=1.031u l=2u  $ as bit 6
xmp_casc5_2 d5 VGPC n5 VDD sg13_hv_pmos w=1.031u l=2u
xmp_casc5_3 d5 VGPC n5 VDD sg13_hv_pmos w=1.031u l=2u
xmp_casc5_4 d5 VGPC n5 VDD sg13_hv_pmos w=1.031u l=2u
xmp_on5 E S5B d5 VDD sg13_hv_pmos w=1u l=1u
xmp_dump5 VSS S5 d5 VDD sg13_hv_pmos w=1u l=1u

* bit 4
xmp_src4_1 n4 VGP VDD VDD sg13_hv_pmos w=2.062u l=20u  $ 2 units
xmp_src4_2 n4 VGP VDD VDD sg13_hv_pmos w=2.062u l=20u
xmp_casc4_1 d4 VGPC n4 VDD sg13_hv_pmos w=1.031u l=2u  $ as bit 6
xmp_casc4_2 d4 VGPC n4 VDD sg13_hv_pmos w=1.031u l=2u
xmp_on4 E S4B d4 VDD sg13_hv_pmos w=1u l=1u
xmp_dump4 VSS S4 d4 VDD sg13_hv_pmos w=1u l=1u

* bit 3
xmp_src3 n3 VGP VDD VDD sg13_hv_pmos w=2.062u l=20u  $ 1 unit
xmp_casc3 d3 VGPC n3 VDD sg13_hv_pmos w=1.031u l=2u  $ as bit 6
xmp_on3 E S3B d3 VDD sg13_hv_pmos w=1u l=1u
xmp_dump3 VSS S3 d3 VDD sg13_hv_pmos w=1u l=1u

* bit 2, two units in series
xmp_src2_1 n2_1 VGP VDD VDD sg13_hv_pmos w=2.062u l=20u  $ unit
xmp_src2_2 n2 VGP n2_1 VDD sg13_hv_pmos w=2.062u l=20u  $ unit
xmp_casc2 d2 VGPC n2 VDD sg13_hv_pmos w=1.031u l=4u  $ cascode density of half a unit
xmp_on2 E S2B d2 VDD sg13_hv_pmos w=1u l=1u
xmp_dump2 VSS S2 d2 VDD sg13_hv_pmos w=1u l=1u

* bit 1, four units in series
xmp_src1_1 n1_1 VGP VDD VDD sg13_hv_pmos w=2.062u l=20u  $ unit
xmp_src1_2 n1_2 VGP n1_1 VDD sg13_hv_pmos w=2.062u l=20u  $ unit
xmp_src1_3 n1_3 VGP n1_2 VDD sg13_hv_pmos w=2.062u l=20u  $ unit
xmp_src1_4 n1 VGP n1_3 VDD sg13_hv_pmos w=2.062u l=20u  $ unit
xmp_casc1 d1 VGPC n1 VDD sg13_hv_pmos w=1.031u l=8u  $ cascode density of a quarter unit
xmp_on1 E S1B d1 VDD sg13_hv_pmos w=1u l=1u
xmp_dump1 VSS S1 d1 VDD sg13_hv_pmos w=1u l=1u

* bit 0, eight units in series
xmp_src0_1 n0_1 VGP VDD VDD sg13_hv_pmos w=2.062u l=20u  $ unit
xmp_src0_2 n0_2 VGP n0_1 VDD sg13_hv_pmos w=2.062u l=20u  $ unit
xmp_src0_3 n0_3 VGP n0_2 VDD sg13_hv_pmos w=2.062u l=20u  $ unit
xmp_src0_4 n0_4 VGP n0_3 VDD sg13_hv_pmos w=2.062u l=20u  $ unit
xmp_src0_5 n0_5 VGP n0_4 VDD sg13_hv_pmos w=2.062u l=20u  $ unit
xmp_src0_6 n0_6 VGP n0_5 VDD sg13_hv_pmos w=2.062u l=20u  $ unit
xmp_src0_7 n0_7 VGP n0_6 VDD sg13_hv_pmos w=2.062u l=20u  $ unit
xmp_src0_8 n0 VGP n0_7 VDD sg13_hv_pmos w=2.062u l=20u  $ unit
xmp_casc0 d0 VGPC n0 VDD sg13_hv_pmos w=1.031u l=16u  $ cascode density of an eighth of a unit
xmp_on0 E S0B d0 VDD sg13_hv_pmos w=1u l=1u
xmp_dump0 VSS S0 d0 VDD sg13_hv_pmos w=1u l=1u

* estimated wire loads
cw_d0 d0 VSS 5f
cw_d1 d1 VSS 5f
cw_d2 d2 VSS 5f
cw_d3 d3 VSS 5f
cw_d4 d4 VSS 5f
cw_d5 d5 VSS 5f
cw_d6 d6 VSS 5f
cw_n0 n0 VSS 5f
cw_n0_1 n0_1 VSS 5f
cw_n0_2 n0_2 VSS 5f
cw_n0_3 n0_3 VSS 5f
cw_n0_4 n0_4 VSS 5f
cw_n0_5 n0_5 VSS 5f
cw_n0_6 n0_6 VSS 5f
cw_n0_7 n0_7 VSS 5f
cw_n1 n1 VSS 5f
cw_n1_1 n1_1 VSS 5f
cw_n1_2 n1_2 VSS 5f
cw_n1_3 n1_3 VSS 5f
cw_n2 n2 VSS 5f
cw_n2_1 n2_1 VSS 5f
cw_n3 n3 VSS 5f
cw_n4 n4 VSS 5f
cw_n5 n5 VSS 5f
cw_n6 n6 VSS 5f
.ends trim_slope
