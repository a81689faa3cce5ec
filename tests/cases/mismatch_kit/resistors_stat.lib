* made-up figures in the kit's syntax, for the mismatch reader's tests

.param num_sigmas=1

.param  mc_rsh_rsil  = 'gauss(rsh_rsil_norm, 0.09,  num_sigmas)'
.param  mc_rsh_rppd  = 'gauss(rsh_rppd_norm, 0.04,  num_sigmas)'
