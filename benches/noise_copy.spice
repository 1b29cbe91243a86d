* copy of one current generation unit for .noise, drains held at mid-ramp, output the difference current

xnoise vdda vbc noise_p noise_n noise_s 0 cgu
vholdp noise_hold_p 0 {vdd - 0.3} ac 1
vholdn noise_hold_n 0 {vdd - 0.3}
vsensep noise_hold_p noise_p 0
vsensen noise_hold_n noise_n 0
hdiffp noise_out noise_mid vsensep 1
hdiffn noise_mid 0 vsensen -1
rnoiseout noise_out 0 1g
