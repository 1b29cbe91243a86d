* margin_reference: the bias block at code 3, for the die-to-die spread of the margin reference
.include ../circuits/bias.spice

vdda vdda 0 {vdd}

* soc reference, 2 uA with 10 Mohm output resistance
vrefsupply vref 0 {vdd}
irefsource vref iref_out 2u
rrefout vref iref_out 10meg
viref iref_out vbc 0

* level-shifted controls at code 3 through 1 kohm
vbias_en bias_en_drive 0 {vdd}
rbias_en bias_en_drive bias_en 1k
vtrim0 trim0_drive 0 {vdd}
rtrim0 trim0_drive trimq0 1k
vtrim1 trim1_drive 0 {vdd}
rtrim1 trim1_drive trimq1 1k
vtrim2 trim2_drive 0 0
rtrim2 trim2_drive trimq2 1k

* The outputs drive only gates, so the operating point needs no loads.
xbias vbc bias_en 0 trimq0 trimq1 trimq2 decide_gated vbm vbn vbp vdda 0 bias

* A slice's margin device and CGU device, copied without mismatch (mm_ok=0) so that their ratio follows the die's
* bias alone. Their drains sit at the middle of the integration ramp, and they come last so that the bias block keeps
* its draws.
vcopy copy_drain 0 {vdd-0.375}
vmargincopy copy_drain margin_copy_drain 0
xmargincopy margin_copy_drain vbm 0 0 sg13_lv_nmos w=0.3u l=2u mm_ok=0 as=0.102p ad=0.102p ps=1.28u pd=1.28u
vcgucopy copy_drain cgu_copy_drain 0
xcgucopy cgu_copy_drain vbc 0 0 sg13_lv_nmos w=0.15u l=0.13u mm_ok=0 as=0.051p ad=0.051p ps=0.98u pd=0.98u

.control
set num_threads=1
op

* legs on at code 3, all flowing into the vbm diode
let i_legs = @n.xbias.xlegbase.nsg13_lv_pmos[ids] + @n.xbias.xleg0a.nsg13_lv_pmos[ids] + @n.xbias.xleg1a.nsg13_lv_pmos[ids] + @n.xbias.xleg1b.nsg13_lv_pmos[ids]
let i_iref = i(viref)
let margin_na = abs(i_legs) * 1e9
let iref_ua = i_iref * 1e6
let margin_per_iref = abs(i_legs) / i_iref
let vbm_mv = v(vbm) * 1e3
let margin_copy_na = i(vmargincopy) * 1e9
let cgu_copy_na = i(vcgucopy) * 1e9
let margin_per_cgu = i(vmargincopy) / i(vcgucopy)
print margin_na iref_ua margin_per_iref vbm_mv margin_copy_na cgu_copy_na margin_per_cgu
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
