* ==============================================================================
* no_length_parameter.lib  sg13_hv_nmos coefficients without dl_mm
* ==============================================================================

.param sg13g2_hv_nmos_delvto_mm  = 0.01
.param sg13g2_hv_nmos_factuo_mm  = 0.002
.param sg13g2_hv_nmos_dw_mm      = 5e-9
