* made-up mismatch coefficients in the layout of the kit's library, for the reader's tests

* ngspice mismatch parameters
.param sg13g2_lv_nmos_delvto_mm  = 0.0045
.PARAM sg13g2_lv_nmos_factuo_mm=0.006
.param sg13g2_lv_nmos_dw_mm      = 5e-9
.param  sg13g2_lv_nmos_dl_mm     = 3n

.param sg13g2_lv_pmos_delvto_mm  = 0.0025
.param sg13g2_lv_pmos_factuo_mm  = 0.004
.param sg13g2_lv_pmos_dw_mm      = 6e-9
.param sg13g2_lv_pmos_dl_mm      = 1e-9

* a longer name that ends in the same words
.param sg13g2_lv_nmos_rf_delvto_mm = 0.009
*.param sg13g2_lv_nmos_dl_mm = 7e-9
