* 63 equal rppd segments from VTAP_LO (tap 0) to VTAP_HI (tap 63) with VTAP at tap 32, so one step is VCORE x r_f / R_total
* the heads are 3 % of a segment, so its tc is 143 ppm/K against 174 ppm/K for the 25 kohm divider unit
* the difference tilts VREF by +0.19 ppm/K at mid code and by -0.04 ppm/K to +0.44 ppm/K over the codes
* a six-level tree of transmission gates picks VTRIM (code 0 at tap 0) and feeds a gate alone, so it carries no current
.subckt trim_level VDD VSS VTAP_HI VTAP_LO VTAP VTRIM L5 L4 L3 L2 L1 L0 L5B L4B L3B L2B L1B L0B

* fine string
xrf_1 tap_1 VTAP_LO VSS rppd w=8u l=9.2u  $ 307 ohm, 9.2 um long so the heads stay a small share
xrf_2 tap_2 tap_1 VSS rppd w=8u l=9.2u
xrf_3 tap_3 tap_2 VSS rppd w=8u l=9.2u
xrf_4 tap_4 tap_3 VSS rppd w=8u l=9.2u
xrf_5 tap_5 tap_4 VSS rppd w=8u l=9.2u
xrf_6 tap_6 tap_5 VSS rppd w=8u l=9.2u
xrf_7 tap_7 tap_6 VSS rppd w=8u l=9.2u
xrf_8 tap_8 tap_7 VSS rppd w=8u l=9.2u
xrf_9 tap_9 tap_8 VSS rppd w=8u l=9.2u
xrf_10 tap_10 tap_9 VSS rppd w=8u l=9.2u
xrf_11 tap_11 tap_10 VSS rppd w=8u l=9.2u
xrf_12 tap_12 tap_11 VSS rppd w=8u l=9.2u
xrf_13 tap_13 tap_12 VSS rppd w=8u l=9.2u
xrf_14 tap_14 tap_13 VSS rppd w=8u l=9.2u
xrf_15 tap_15 tap_14 VSS rppd w=8u l=9.2u
xrf_16 tap_16 tap_15 VSS rppd w=8u l=9.2u
xrf_17 tap_17 tap_16 VSS rppd w=8u l=9.2u
xrf_18 tap_18 tap_17 VSS rppd w=8u l=9.2u
xrf_19 tap_19 tap_18 VSS rppd w=8u l=9.2u
xrf_20 tap_20 tap_19 VSS rppd w=8u l=9.2u
xrf_21 tap_21 tap_20 VSS rppd w=8u l=9.2u
xrf_22 tap_22 tap_21 VSS rppd w=8u l=9.2u
xrf_23 tap_23 tap_22 VSS rppd w=8u l=9.2u
xrf_24 tap_24 tap_23 VSS rppd w=8u l=9.2u
xrf_25 tap_25 tap_24 VSS rppd w=8u l=9.2u
xrf_26 tap_26 tap_25 VSS rppd w=8u l=9.2u
xrf_27 tap_27 tap_26 VSS rppd w=8u l=9.2u
xrf_28 tap_28 tap_27 VSS rppd w=8u l=9.2u
xrf_29 tap_29 tap_28 VSS rppd w=8u l=9.2u
xrf_30 tap_30 tap_29 VSS rppd w=8u l=9.2u
xrf_31 tap_31 tap_30 VSS rppd w=8u l=9.2u
xrf_32 VTAP tap_31 VSS rppd w=8u l=9.2u
xrf_33 tap_33 VTAP VSS rppd w=8u l=9.2u
xrf_34 tap_34 tap_33 VSS rppd w=8u l=9.2u
xrf_35 tap_35 tap_34 VSS rppd w=8u l=9.2u
xrf_36 tap_36 tap_35 VSS rppd w=8u l=9.2u
xrf_37 tap_37 tap_36 VSS rppd w=8u l=9.2u
xrf_38 tap_38 tap_37 VSS rppd w=8u l=9.2u
xrf_39 tap_39 tap_38 VSS rppd w=8u l=9.2u
xrf_40 tap_40 tap_39 VSS rppd w=8u l=9.2u
xrf_41 tap_41 tap_40 VSS rppd w=8u l=9.2u
xrf_42 tap_42 tap_41 VSS rppd w=8u l=9.2u
xrf_43 tap_43 tap_42 VSS rppd w=8u l=9.2u
xrf_44 tap_44 tap_43 VSS rppd w=8u l=9.2u
xrf_45 tap_45 tap_44 VSS rppd w=8u l=9.2u
xrf_46 tap_46 tap_45 VSS rppd w=8u l=9.2u
xrf_47 tap_47 tap_46 VSS rppd w=8u l=9.2u
xrf_48 tap_48 tap_47 VSS rppd w=8u l=9.2u
xrf_49 tap_49 tap_48 VSS rppd w=8u l=9.2u
xrf_50 tap_50 tap_49 VSS rppd w=8u l=9.2u
xrf_51 tap_51 tap_50 VSS rppd w=8u l=9.2u
xrf_52 tap_52 tap_51 VSS rppd w=8u l=9.2u
xrf_53 tap_53 tap_52 VSS rppd w=8u l=9.2u
xrf_54 tap_54 tap_53 VSS rppd w=8u l=9.2u
xrf_55 tap_55 tap_54 VSS rppd w=8u l=9.2u
xrf_56 tap_56 tap_55 VSS rppd w=8u l=9.2u
xrf_57 tap_57 tap_56 VSS rppd w=8u l=9.2u
xrf_58 tap_58 tap_57 VSS rppd w=8u l=9.2u
xrf_59 tap_59 tap_58 VSS rppd w=8u l=9.2u
xrf_60 tap_60 tap_59 VSS rppd w=8u l=9.2u
xrf_61 tap_61 tap_60 VSS rppd w=8u l=9.2u
xrf_62 tap_62 tap_61 VSS rppd w=8u l=9.2u
xrf_63 VTAP_HI tap_62 VSS rppd w=8u l=9.2u

* tree level on L0
xmn_0_0_lo sel0_0 L0B VTAP_LO VSS sg13_hv_nmos w=2u l=0.6u  $ on-resistance a few kohm; 0.6 um, the least length rated for the full supply
xmp_0_0_lo sel0_0 L0 VTAP_LO VDD sg13_hv_pmos w=0.3u l=0.5u  $ narrow, because its gate-drain leakage at 3.6 V and 85 C lifts every tap
xmn_0_0_hi sel0_0 L0 tap_1 VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_0_hi sel0_0 L0B tap_1 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_1_lo sel0_1 L0B tap_2 VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_1_lo sel0_1 L0 tap_2 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_1_hi sel0_1 L0 tap_3 VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_1_hi sel0_1 L0B tap_3 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_2_lo sel0_2 L0B tap_4 VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_2_lo sel0_2 L0 tap_4 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_2_hi sel0_2 L0 tap_5 VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_2_hi sel0_2 L0B tap_5 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_3_lo sel0_3 L0B tap_6 VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_3_lo sel0_3 L0 tap_6 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_3_hi sel0_3 L0 tap_7 VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_3_hi sel0_3 L0B tap_7 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_4_lo sel0_4 L0B tap_8 VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_4_lo sel0_4 L0 tap_8 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_4_hi sel0_4 L0 tap_9 VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_4_hi sel0_4 L0B tap_9 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_5_lo sel0_5 L0B tap_10 VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_5_lo sel0_5 L0 tap_10 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_5_hi sel0_5 L0 tap_11 VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_5_hi sel0_5 L0B tap_11 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_6_lo sel0_6 L0B tap_12 VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_6_lo sel0_6 L0 tap_12 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_6_hi sel0_6 L0 tap_13 VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_6_hi sel0_6 L0B tap_13 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_7_lo sel0_7 L0B tap_14 VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_7_lo sel0_7 L0 tap_14 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_7_hi sel0_7 L0 tap_15 VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_7_hi sel0_7 L0B tap_15 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_8_lo sel0_8 L0B tap_16 VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_8_lo sel0_8 L0 tap_16 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_8_hi sel0_8 L0 tap_17 VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_8_hi sel0_8 L0B tap_17 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_9_lo sel0_9 L0B tap_18 VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_9_lo sel0_9 L0 tap_18 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_9_hi sel0_9 L0 tap_19 VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_9_hi sel0_9 L0B tap_19 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_10_lo sel0_10 L0B tap_20 VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_10_lo sel0_10 L0 tap_20 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_10_hi sel0_10 L0 tap_21 VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_10_hi sel0_10 L0B tap_21 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_11_lo sel0_11 L0B tap_22 VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_11_lo sel0_11 L0 tap_22 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_11_hi sel0_11 L0 tap_23 VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_11_hi sel0_11 L0B tap_23 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_12_lo sel0_12 L0B tap_24 VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_12_lo sel0_12 L0 tap_24 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_12_hi sel0_12 L0 tap_25 VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_12_hi sel0_12 L0B tap_25 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_13_lo sel0_13 L0B tap_26 VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_13_lo sel0_13 L0 tap_26 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_13_hi sel0_13 L0 tap_27 VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_13_hi sel0_13 L0B tap_27 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_14_lo sel0_14 L0B tap_28 VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_14_lo sel0_14 L0 tap_28 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_14_hi sel0_14 L0 tap_29 VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_14_hi sel0_14 L0B tap_29 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_15_lo sel0_15 L0B tap_30 VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_15_lo sel0_15 L0 tap_30 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_15_hi sel0_15 L0 tap_31 VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_15_hi sel0_15 L0B tap_31 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_16_lo sel0_16 L0B VTAP VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_16_lo sel0_16 L0 VTAP VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_16_hi sel0_16 L0 tap_33 VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_16_hi sel0_16 L0B tap_33 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_17_lo sel0_17 L0B tap_34 VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_17_lo sel0_17 L0 tap_34 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_17_hi sel0_17 L0 tap_35 VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_17_hi sel0_17 L0B tap_35 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_18_lo sel0_18 L0B tap_36 VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_18_lo sel0_18 L0 tap_36 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_18_hi sel0_18 L0 tap_37 VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_18_hi sel0_18 L0B tap_37 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_19_lo sel0_19 L0B tap_38 VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_19_lo sel0_19 L0 tap_38 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_19_hi sel0_19 L0 tap_39 VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_19_hi sel0_19 L0B tap_39 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_20_lo sel0_20 L0B tap_40 VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_20_lo sel0_20 L0 tap_40 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_20_hi sel0_20 L0 tap_41 VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_20_hi sel0_20 L0B tap_41 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_21_lo sel0_21 L0B tap_42 VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_21_lo sel0_21 L0 tap_42 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_21_hi sel0_21 L0 tap_43 VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_21_hi sel0_21 L0B tap_43 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_22_lo sel0_22 L0B tap_44 VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_22_lo sel0_22 L0 tap_44 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_22_hi sel0_22 L0 tap_45 VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_22_hi sel0_22 L0B tap_45 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_23_lo sel0_23 L0B tap_46 VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_23_lo sel0_23 L0 tap_46 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_23_hi sel0_23 L0 tap_47 VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_23_hi sel0_23 L0B tap_47 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_24_lo sel0_24 L0B tap_48 VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_24_lo sel0_24 L0 tap_48 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_24_hi sel0_24 L0 tap_49 VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_24_hi sel0_24 L0B tap_49 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_25_lo sel0_25 L0B tap_50 VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_25_lo sel0_25 L0 tap_50 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_25_hi sel0_25 L0 tap_51 VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_25_hi sel0_25 L0B tap_51 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_26_lo sel0_26 L0B tap_52 VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_26_lo sel0_26 L0 tap_52 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_26_hi sel0_26 L0 tap_53 VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_26_hi sel0_26 L0B tap_53 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_27_lo sel0_27 L0B tap_54 VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_27_lo sel0_27 L0 tap_54 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_27_hi sel0_27 L0 tap_55 VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_27_hi sel0_27 L0B tap_55 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_28_lo sel0_28 L0B tap_56 VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_28_lo sel0_28 L0 tap_56 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_28_hi sel0_28 L0 tap_57 VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_28_hi sel0_28 L0B tap_57 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_29_lo sel0_29 L0B tap_58 VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_29_lo sel0_29 L0 tap_58 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_29_hi sel0_29 L0 tap_59 VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_29_hi sel0_29 L0B tap_59 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_30_lo sel0_30 L0B tap_60 VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_30_lo sel0_30 L0 tap_60 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_30_hi sel0_30 L0 tap_61 VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_30_hi sel0_30 L0B tap_61 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_31_lo sel0_31 L0B tap_62 VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_31_lo sel0_31 L0 tap_62 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_0_31_hi sel0_31 L0 VTAP_HI VSS sg13_hv_nmos w=2u l=0.6u
xmp_0_31_hi sel0_31 L0B VTAP_HI VDD sg13_hv_pmos w=0.3u l=0.5u

* tree level on L1
xmn_1_0_lo sel1_0 L1B sel0_0 VSS sg13_hv_nmos w=2u l=0.6u
xmp_1_0_lo sel1_0 L1 sel0_0 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_1_0_hi sel1_0 L1 sel0_1 VSS sg13_hv_nmos w=2u l=0.6u
xmp_1_0_hi sel1_0 L1B sel0_1 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_1_1_lo sel1_1 L1B sel0_2 VSS sg13_hv_nmos w=2u l=0.6u
xmp_1_1_lo sel1_1 L1 sel0_2 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_1_1_hi sel1_1 L1 sel0_3 VSS sg13_hv_nmos w=2u l=0.6u
xmp_1_1_hi sel1_1 L1B sel0_3 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_1_2_lo sel1_2 L1B sel0_4 VSS sg13_hv_nmos w=2u l=0.6u
xmp_1_2_lo sel1_2 L1 sel0_4 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_1_2_hi sel1_2 L1 sel0_5 VSS sg13_hv_nmos w=2u l=0.6u
xmp_1_2_hi sel1_2 L1B sel0_5 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_1_3_lo sel1_3 L1B sel0_6 VSS sg13_hv_nmos w=2u l=0.6u
xmp_1_3_lo sel1_3 L1 sel0_6 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_1_3_hi sel1_3 L1 sel0_7 VSS sg13_hv_nmos w=2u l=0.6u
xmp_1_3_hi sel1_3 L1B sel0_7 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_1_4_lo sel1_4 L1B sel0_8 VSS sg13_hv_nmos w=2u l=0.6u
xmp_1_4_lo sel1_4 L1 sel0_8 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_1_4_hi sel1_4 L1 sel0_9 VSS sg13_hv_nmos w=2u l=0.6u
xmp_1_4_hi sel1_4 L1B sel0_9 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_1_5_lo sel1_5 L1B sel0_10 VSS sg13_hv_nmos w=2u l=0.6u
xmp_1_5_lo sel1_5 L1 sel0_10 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_1_5_hi sel1_5 L1 sel0_11 VSS sg13_hv_nmos w=2u l=0.6u
xmp_1_5_hi sel1_5 L1B sel0_11 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_1_6_lo sel1_6 L1B sel0_12 VSS sg13_hv_nmos w=2u l=0.6u
xmp_1_6_lo sel1_6 L1 sel0_12 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_1_6_hi sel1_6 L1 sel0_13 VSS sg13_hv_nmos w=2u l=0.6u
xmp_1_6_hi sel1_6 L1B sel0_13 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_1_7_lo sel1_7 L1B sel0_14 VSS sg13_hv_nmos w=2u l=0.6u
xmp_1_7_lo sel1_7 L1 sel0_14 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_1_7_hi sel1_7 L1 sel0_15 VSS sg13_hv_nmos w=2u l=0.6u
xmp_1_7_hi sel1_7 L1B sel0_15 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_1_8_lo sel1_8 L1B sel0_16 VSS sg13_hv_nmos w=2u l=0.6u
xmp_1_8_lo sel1_8 L1 sel0_16 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_1_8_hi sel1_8 L1 sel0_17 VSS sg13_hv_nmos w=2u l=0.6u
xmp_1_8_hi sel1_8 L1B sel0_17 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_1_9_lo sel1_9 L1B sel0_18 VSS sg13_hv_nmos w=2u l=0.6u
xmp_1_9_lo sel1_9 L1 sel0_18 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_1_9_hi sel1_9 L1 sel0_19 VSS sg13_hv_nmos w=2u l=0.6u
xmp_1_9_hi sel1_9 L1B sel0_19 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_1_10_lo sel1_10 L1B sel0_20 VSS sg13_hv_nmos w=2u l=0.6u
xmp_1_10_lo sel1_10 L1 sel0_20 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_1_10_hi sel1_10 L1 sel0_21 VSS sg13_hv_nmos w=2u l=0.6u
xmp_1_10_hi sel1_10 L1B sel0_21 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_1_11_lo sel1_11 L1B sel0_22 VSS sg13_hv_nmos w=2u l=0.6u
xmp_1_11_lo sel1_11 L1 sel0_22 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_1_11_hi sel1_11 L1 sel0_23 VSS sg13_hv_nmos w=2u l=0.6u
xmp_1_11_hi sel1_11 L1B sel0_23 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_1_12_lo sel1_12 L1B sel0_24 VSS sg13_hv_nmos w=2u l=0.6u
xmp_1_12_lo sel1_12 L1 sel0_24 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_1_12_hi sel1_12 L1 sel0_25 VSS sg13_hv_nmos w=2u l=0.6u
xmp_1_12_hi sel1_12 L1B sel0_25 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_1_13_lo sel1_13 L1B sel0_26 VSS sg13_hv_nmos w=2u l=0.6u
xmp_1_13_lo sel1_13 L1 sel0_26 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_1_13_hi sel1_13 L1 sel0_27 VSS sg13_hv_nmos w=2u l=0.6u
xmp_1_13_hi sel1_13 L1B sel0_27 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_1_14_lo sel1_14 L1B sel0_28 VSS sg13_hv_nmos w=2u l=0.6u
xmp_1_14_lo sel1_14 L1 sel0_28 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_1_14_hi sel1_14 L1 sel0_29 VSS sg13_hv_nmos w=2u l=0.6u
xmp_1_14_hi sel1_14 L1B sel0_29 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_1_15_lo sel1_15 L1B sel0_30 VSS sg13_hv_nmos w=2u l=0.6u
xmp_1_15_lo sel1_15 L1 sel0_30 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_1_15_hi sel1_15 L1 sel0_31 VSS sg13_hv_nmos w=2u l=0.6u
xmp_1_15_hi sel1_15 L1B sel0_31 VDD sg13_hv_pmos w=0.3u l=0.5u

* tree level on L2
xmn_2_0_lo sel2_0 L2B sel1_0 VSS sg13_hv_nmos w=2u l=0.6u
xmp_2_0_lo sel2_0 L2 sel1_0 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_2_0_hi sel2_0 L2 sel1_1 VSS sg13_hv_nmos w=2u l=0.6u
xmp_2_0_hi sel2_0 L2B sel1_1 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_2_1_lo sel2_1 L2B sel1_2 VSS sg13_hv_nmos w=2u l=0.6u
xmp_2_1_lo sel2_1 L2 sel1_2 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_2_1_hi sel2_1 L2 sel1_3 VSS sg13_hv_nmos w=2u l=0.6u
xmp_2_1_hi sel2_1 L2B sel1_3 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_2_2_lo sel2_2 L2B sel1_4 VSS sg13_hv_nmos w=2u l=0.6u
xmp_2_2_lo sel2_2 L2 sel1_4 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_2_2_hi sel2_2 L2 sel1_5 VSS sg13_hv_nmos w=2u l=0.6u
xmp_2_2_hi sel2_2 L2B sel1_5 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_2_3_lo sel2_3 L2B sel1_6 VSS sg13_hv_nmos w=2u l=0.6u
xmp_2_3_lo sel2_3 L2 sel1_6 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_2_3_hi sel2_3 L2 sel1_7 VSS sg13_hv_nmos w=2u l=0.6u
xmp_2_3_hi sel2_3 L2B sel1_7 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_2_4_lo sel2_4 L2B sel1_8 VSS sg13_hv_nmos w=2u l=0.6u
xmp_2_4_lo sel2_4 L2 sel1_8 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_2_4_hi sel2_4 L2 sel1_9 VSS sg13_hv_nmos w=2u l=0.6u
xmp_2_4_hi sel2_4 L2B sel1_9 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_2_5_lo sel2_5 L2B sel1_10 VSS sg13_hv_nmos w=2u l=0.6u
xmp_2_5_lo sel2_5 L2 sel1_10 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_2_5_hi sel2_5 L2 sel1_11 VSS sg13_hv_nmos w=2u l=0.6u
xmp_2_5_hi sel2_5 L2B sel1_11 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_2_6_lo sel2_6 L2B sel1_12 VSS sg13_hv_nmos w=2u l=0.6u
xmp_2_6_lo sel2_6 L2 sel1_12 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_2_6_hi sel2_6 L2 sel1_13 VSS sg13_hv_nmos w=2u l=0.6u
xmp_2_6_hi sel2_6 L2B sel1_13 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_2_7_lo sel2_7 L2B sel1_14 VSS sg13_hv_nmos w=2u l=0.6u
xmp_2_7_lo sel2_7 L2 sel1_14 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_2_7_hi sel2_7 L2 sel1_15 VSS sg13_hv_nmos w=2u l=0.6u
xmp_2_7_hi sel2_7 L2B sel1_15 VDD sg13_hv_pmos w=0.3u l=0.5u

* tree level on L3
xmn_3_0_lo sel3_0 L3B sel2_0 VSS sg13_hv_nmos w=2u l=0.6u
xmp_3_0_lo sel3_0 L3 sel2_0 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_3_0_hi sel3_0 L3 sel2_1 VSS sg13_hv_nmos w=2u l=0.6u
xmp_3_0_hi sel3_0 L3B sel2_1 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_3_1_lo sel3_1 L3B sel2_2 VSS sg13_hv_nmos w=2u l=0.6u
xmp_3_1_lo sel3_1 L3 sel2_2 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_3_1_hi sel3_1 L3 sel2_3 VSS sg13_hv_nmos w=2u l=0.6u
xmp_3_1_hi sel3_1 L3B sel2_3 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_3_2_lo sel3_2 L3B sel2_4 VSS sg13_hv_nmos w=2u l=0.6u
xmp_3_2_lo sel3_2 L3 sel2_4 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_3_2_hi sel3_2 L3 sel2_5 VSS sg13_hv_nmos w=2u l=0.6u
xmp_3_2_hi sel3_2 L3B sel2_5 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_3_3_lo sel3_3 L3B sel2_6 VSS sg13_hv_nmos w=2u l=0.6u
xmp_3_3_lo sel3_3 L3 sel2_6 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_3_3_hi sel3_3 L3 sel2_7 VSS sg13_hv_nmos w=2u l=0.6u
xmp_3_3_hi sel3_3 L3B sel2_7 VDD sg13_hv_pmos w=0.3u l=0.5u

* tree level on L4
xmn_4_0_lo sel4_0 L4B sel3_0 VSS sg13_hv_nmos w=2u l=0.6u
xmp_4_0_lo sel4_0 L4 sel3_0 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_4_0_hi sel4_0 L4 sel3_1 VSS sg13_hv_nmos w=2u l=0.6u
xmp_4_0_hi sel4_0 L4B sel3_1 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_4_1_lo sel4_1 L4B sel3_2 VSS sg13_hv_nmos w=2u l=0.6u
xmp_4_1_lo sel4_1 L4 sel3_2 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_4_1_hi sel4_1 L4 sel3_3 VSS sg13_hv_nmos w=2u l=0.6u
xmp_4_1_hi sel4_1 L4B sel3_3 VDD sg13_hv_pmos w=0.3u l=0.5u

* tree level on L5
xmn_5_0_lo VTRIM L5B sel4_0 VSS sg13_hv_nmos w=2u l=0.6u
xmp_5_0_lo VTRIM L5 sel4_0 VDD sg13_hv_pmos w=0.3u l=0.5u
xmn_5_0_hi VTRIM L5 sel4_1 VSS sg13_hv_nmos w=2u l=0.6u
xmp_5_0_hi VTRIM L5B sel4_1 VDD sg13_hv_pmos w=0.3u l=0.5u

* estimated wire loads
cw_sel0_0 sel0_0 VSS 5f
cw_sel0_1 sel0_1 VSS 5f
cw_sel0_2 sel0_2 VSS 5f
cw_sel0_3 sel0_3 VSS 5f
cw_sel0_4 sel0_4 VSS 5f
cw_sel0_5 sel0_5 VSS 5f
cw_sel0_6 sel0_6 VSS 5f
cw_sel0_7 sel0_7 VSS 5f
cw_sel0_8 sel0_8 VSS 5f
cw_sel0_9 sel0_9 VSS 5f
cw_sel0_10 sel0_10 VSS 5f
cw_sel0_11 sel0_11 VSS 5f
cw_sel0_12 sel0_12 VSS 5f
cw_sel0_13 sel0_13 VSS 5f
cw_sel0_14 sel0_14 VSS 5f
cw_sel0_15 sel0_15 VSS 5f
cw_sel0_16 sel0_16 VSS 5f
cw_sel0_17 sel0_17 VSS 5f
cw_sel0_18 sel0_18 VSS 5f
cw_sel0_19 sel0_19 VSS 5f
cw_sel0_20 sel0_20 VSS 5f
cw_sel0_21 sel0_21 VSS 5f
cw_sel0_22 sel0_22 VSS 5f
cw_sel0_23 sel0_23 VSS 5f
cw_sel0_24 sel0_24 VSS 5f
cw_sel0_25 sel0_25 VSS 5f
cw_sel0_26 sel0_26 VSS 5f
cw_sel0_27 sel0_27 VSS 5f
cw_sel0_28 sel0_28 VSS 5f
cw_sel0_29 sel0_29 VSS 5f
cw_sel0_30 sel0_30 VSS 5f
cw_sel0_31 sel0_31 VSS 5f
cw_sel1_0 sel1_0 VSS 5f
cw_sel1_1 sel1_1 VSS 5f
cw_sel1_2 sel1_2 VSS 5f
cw_sel1_3 sel1_3 VSS 5f
cw_sel1_4 sel1_4 VSS 5f
cw_sel1_5 sel1_5 VSS 5f
cw_sel1_6 sel1_6 VSS 5f
cw_sel1_7 sel1_7 VSS 5f
cw_sel1_8 sel1_8 VSS 5f
cw_sel1_9 sel1_9 VSS 5f
cw_sel1_10 sel1_10 VSS 5f
cw_sel1_11 sel1_11 VSS 5f
cw_sel1_12 sel1_12 VSS 5f
cw_sel1_13 sel1_13 VSS 5f
cw_sel1_14 sel1_14 VSS 5f
cw_sel1_15 sel1_15 VSS 5f
cw_sel2_0 sel2_0 VSS 5f
cw_sel2_1 sel2_1 VSS 5f
cw_sel2_2 sel2_2 VSS 5f
cw_sel2_3 sel2_3 VSS 5f
cw_sel2_4 sel2_4 VSS 5f
cw_sel2_5 sel2_5 VSS 5f
cw_sel2_6 sel2_6 VSS 5f
cw_sel2_7 sel2_7 VSS 5f
cw_sel3_0 sel3_0 VSS 5f
cw_sel3_1 sel3_1 VSS 5f
cw_sel3_2 sel3_2 VSS 5f
cw_sel3_3 sel3_3 VSS 5f
cw_sel4_0 sel4_0 VSS 5f
cw_sel4_1 sel4_1 VSS 5f
cw_tap_1 tap_1 VSS 5f
cw_tap_2 tap_2 VSS 5f
cw_tap_3 tap_3 VSS 5f
cw_tap_4 tap_4 VSS 5f
cw_tap_5 tap_5 VSS 5f
cw_tap_6 tap_6 VSS 5f
cw_tap_7 tap_7 VSS 5f
cw_tap_8 tap_8 VSS 5f
cw_tap_9 tap_9 VSS 5f
cw_tap_10 tap_10 VSS 5f
cw_tap_11 tap_11 VSS 5f
cw_tap_12 tap_12 VSS 5f
cw_tap_13 tap_13 VSS 5f
cw_tap_14 tap_14 VSS 5f
cw_tap_15 tap_15 VSS 5f
cw_tap_16 tap_16 VSS 5f
cw_tap_17 tap_17 VSS 5f
cw_tap_18 tap_18 VSS 5f
cw_tap_19 tap_19 VSS 5f
cw_tap_20 tap_20 VSS 5f
cw_tap_21 tap_21 VSS 5f
cw_tap_22 tap_22 VSS 5f
cw_tap_23 tap_23 VSS 5f
cw_tap_24 tap_24 VSS 5f
cw_tap_25 tap_25 VSS 5f
cw_tap_26 tap_26 VSS 5f
cw_tap_27 tap_27 VSS 5f
cw_tap_28 tap_28 VSS 5f
cw_tap_29 tap_29 VSS 5f
cw_tap_30 tap_30 VSS 5f
cw_tap_31 tap_31 VSS 5f
cw_tap_33 tap_33 VSS 5f
cw_tap_34 tap_34 VSS 5f
cw_tap_35 tap_35 VSS 5f
cw_tap_36 tap_36 VSS 5f
cw_tap_37 tap_37 VSS 5f
cw_tap_38 tap_38 VSS 5f
cw_tap_39 tap_39 VSS 5f
cw_tap_40 tap_40 VSS 5f
cw_tap_41 tap_41 VSS 5f
cw_tap_42 tap_42 VSS 5f
cw_tap_43 tap_43 VSS 5f
cw_tap_44 tap_44 VSS 5f
cw_tap_45 tap_45 VSS 5f
cw_tap_46 tap_46 VSS 5f
cw_tap_47 tap_47 VSS 5f
cw_tap_48 tap_48 VSS 5f
cw_tap_49 tap_49 VSS 5f
cw_tap_50 tap_50 VSS 5f
cw_tap_51 tap_51 VSS 5f
cw_tap_52 tap_52 VSS 5f
cw_tap_53 tap_53 VSS 5f
cw_tap_54 tap_54 VSS 5f
cw_tap_55 tap_55 VSS 5f
cw_tap_56 tap_56 VSS 5f
cw_tap_57 tap_57 VSS 5f
cw_tap_58 tap_58 VSS 5f
cw_tap_59 tap_59 VSS 5f
cw_tap_60 tap_60 VSS 5f
cw_tap_61 tap_61 VSS 5f
cw_tap_62 tap_62 VSS 5f
.ends trim_level
