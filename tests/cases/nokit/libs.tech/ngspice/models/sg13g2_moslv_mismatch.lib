* garbled mismatch file
.param sg13g2_lv_nmos_delvto_mm  = 0.0039
