* mismatch parameters, test values
.param sg13g2_hv_nmos_delvto_mm  = 0.011
.param sg13g2_hv_nmos_factuo_mm  = 0.006
.param sg13g2_hv_nmos_dw_mm      = 3e-9

.param sg13g2_hv_pmos_delvto_mm  = 0.0052
.param sg13g2_hv_pmos_factuo_mm  = 0.0031
.param sg13g2_hv_pmos_dw_mm      = 3e-9
