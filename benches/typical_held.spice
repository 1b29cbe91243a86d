* the rest of the typical corner and the held values of the typical operating point, before the analyses

.control
alterparam vdd = 1.2
alterparam held_vbc = $held_vbc_typical
alterparam held_vbm = $held_vbm_typical
alterparam held_vbc_resistance = $held_vbc_typical_resistance
alterparam held_vbm_resistance = $held_vbm_typical_resistance
reset
option temp = 27
.endc
