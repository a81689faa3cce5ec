* made-up figures in the kit's syntax, for the mismatch reader's tests

.param num_sigmas=2

.param  mc_vbic_cje  = 'gauss(vbic_cje_norm, 0.3, num_sigmas)'
.param  mc_vbic_is   = 'gauss(vbic_is_norm, 0.1, num_sigmas)'

.param  vbic_cje  = mc_vbic_cje
.param  vbic_is   = mc_vbic_is
