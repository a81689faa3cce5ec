* made-up figures in the kit's syntax, for the mismatch reader's tests
.param num_sigmas=1

.param mc_sg13g2_hv_nmos_vfbo ='gauss(sg13g2_hv_nmos_vfbo_norm, 0.006, num_sigmas)'
.param mc_sg13g2_hv_nmos_mueo ='gauss(sg13g2_hv_nmos_mueo_norm, 0.02, num_sigmas)'
.param mc_sg13g2_hv_pmos_vfbo ='gauss(sg13g2_hv_pmos_vfbo_norm, 0.007, num_sigmas)'
.param mc_sg13g2_hv_pmos_mueo ='gauss(sg13g2_hv_pmos_mueo_norm, 0.03, num_sigmas)'
