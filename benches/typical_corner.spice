* typical corner of the kit's libraries, written by benches/typical_corner.py
.control
alterparam sg13g2_lv_nmos_vfbo = 1.0
alterparam sg13g2_lv_nmos_ctl = 1.2080
alterparam sg13g2_lv_nmos_rsw1 = 0.7200
alterparam sg13g2_lv_nmos_muew = 0.8500
alterparam sg13g2_lv_nmos_dphibo = 0.9915
alterparam sg13g2_lv_nmos_dphibl = 0.9693
alterparam sg13g2_lv_nmos_dphibw = 0.9749
alterparam sg13g2_lv_nmos_dphiblw = 0.9754
alterparam sg13g2_lv_nmos_themuo = 0.8757
alterparam sg13g2_lv_nmos_thesatl = 0.7850
alterparam sg13g2_lv_nmos_thesatw = 1.5000
alterparam sg13g2_lv_nmos_thesatlw = 0.6127
alterparam sg13g2_lv_nmos_toxo = 1.0000
alterparam sg13g2_lv_nmos_toxovo = 1.0000
alterparam sg13g2_lv_nmos_cjorbot = 1.0000
alterparam sg13g2_lv_nmos_cjorsti = 1.0000
alterparam sg13g2_lv_nmos_cjorgat = 1.0000
alterparam sg13g2_lv_pmos_vfbo = 1.0
alterparam sg13g2_lv_pmos_ctl = 1.9570
alterparam sg13g2_lv_pmos_rsw1 = 0.7720
alterparam sg13g2_lv_pmos_muew = 1.0520
alterparam sg13g2_lv_pmos_dphibo = 0.9050
alterparam sg13g2_lv_pmos_dphibl = 0.8550
alterparam sg13g2_lv_pmos_dphibw = -1.5800
alterparam sg13g2_lv_pmos_dphiblw = 1.0000
alterparam sg13g2_lv_pmos_themuo = 0.9580
alterparam sg13g2_lv_pmos_thesatl = 0.5510
alterparam sg13g2_lv_pmos_thesatw = 1.0800
alterparam sg13g2_lv_pmos_thesatlw = 1.0000
alterparam sg13g2_lv_pmos_toxo = 1.0000
alterparam sg13g2_lv_pmos_toxovo = 1.0000
alterparam sg13g2_lv_pmos_cjorbot = 1.0000
alterparam sg13g2_lv_pmos_cjorsti = 1.0000
alterparam sg13g2_lv_pmos_cjorgat = 1.0000
alterparam sg13g2_lv_svaricap_lap = 1.082
alterparam sg13g2_lv_svaricap_toxo = 1
alterparam cap_carea = 1.5E-15
alterparam cap_cpara = 1.0
.endc
