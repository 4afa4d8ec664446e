* made-up mismatch parameters in the kit's form, for the reader's tests
.param sg13g2_hv_nmos_delvto_mm  = 0.011
.param sg13g2_hv_nmos_factuo_mm  = 0.006
.param sg13g2_hv_nmos_dw_mm      = 5e-9
.param sg13g2_hv_nmos_dl_mm      = 4e-9

.param sg13g2_hv_pmos_delvto_mm  = 0.0055
.param sg13g2_hv_pmos_factuo_mm  = 0.0035
.param sg13g2_hv_pmos_dw_mm      = 2e-9
.param sg13g2_hv_pmos_dl_mm      = 6e-9
