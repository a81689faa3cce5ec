* made-up figures in the kit's syntax, for the mismatch reader's tests

.LIB res_typ
  .param rsh_rppd  = 300.0
.include resistors_mod.lib
.ENDL res_typ

.LIB res_typ_mismatch
  .param rsh_rsil  = 5.0
  .param rsh_rppd  = 200.0
.include resistors_mod_mismatch.lib
.ENDL res_typ_mismatch

.LIB res_bcs
  .param rsh_rppd  = 100.0
.include resistors_mod.lib
.ENDL res_bcs
