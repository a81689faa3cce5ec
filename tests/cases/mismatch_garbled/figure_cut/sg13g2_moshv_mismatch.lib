* made-up figures in the kit's syntax, for the mismatch reader's tests

.param sg13g2_hv_nmos_delvto_mm  = 0.01
.param sg13g2_hv_nmos_factuo_mm  = 0.0 08
.param sg13g2_hv_nmos_dw_mm      = 4e-9
.param sg13g2_hv_nmos_dl_mm      = 2e-9

.param sg13g2_hv_pmos_delvto_mm  = 0.005
.param sg13g2_hv_pmos_factuo_mm  = 0.006
.param sg13g2_hv_pmos_dw_mm      = 1e-9
.param sg13g2_hv_pmos_dl_mm      = 5e-9
