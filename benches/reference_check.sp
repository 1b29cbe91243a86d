* reference_check: the bias block's reference check settling with IREF present and holding with IREF open
.include ../circuits/bias.spice

vdda vdda 0 {vdd}
iiref vdda vbc dc 2u

* level-shifted controls at code 3 through 1 kohm
* BIAS_EN rises at 1 us and falls at 3 us, and DECIDE pulses once at 2 us, four cycles earlier than the controller.
vbias_en bias_en_drive 0 pwl(0 0 1u 0 1.005u {vdd} 3u {vdd} 3.005u 0)
rbias_en bias_en_drive bias_en 1k
vdecide decide_drive 0 pwl(0 0 2u 0 2.001u {vdd} 2.5u {vdd} 2.501u 0)
rdecide decide_drive decide 1k
vtrim0 trim0_drive 0 {vdd}
rtrim0 trim0_drive trimq0 1k
vtrim1 trim1_drive 0 {vdd}
rtrim1 trim1_drive trimq1 1k
vtrim2 trim2_drive 0 0
rtrim2 trim2_drive trimq2 1k

xbias vbc bias_en decide trimq0 trimq1 trimq2 decide_gated vbm vbn vbp vdda 0 bias

.csparam half={vdd/2}

* The charge tolerance lets the step be cut ahead of the check's own edges, as in the screens. Without it the run
* at ff_hot stopped with a time step too small as BIAS_EN fell.
.option chgtol=1e-16

.control
set num_threads=1
save v(bias_en) v(decide) v(decide_gated) v(xbias.enable) v(xbias.check_node) v(vbc) v(vbn) i(vdda)

* reference present
tran 1n 4u
meas tran bias_on when v(bias_en)=$&half rise=1
meas tran enable_on when v(xbias.enable)=$&half rise=1
meas tran bias_off when v(bias_en)=$&half fall=1
meas tran enable_off when v(xbias.enable)=$&half fall=1
meas tran decide_on when v(decide)=$&half rise=1
meas tran gated_on when v(decide_gated)=$&half rise=1
meas tran gated_off when v(decide_gated)=$&half fall=1
meas tran decide_off when v(decide)=$&half fall=1
let settle_ns = (enable_on - bias_on) * 1e9
let release_ns = (enable_off - bias_off) * 1e9
let gate_rise_ps = (gated_on - decide_on) * 1e12
let gate_fall_ps = (gated_off - decide_off) * 1e12
echo "settle_ns = $&settle_ns"
echo "release_ns = $&release_ns"
echo "gate_rise_ps = $&gate_rise_ps"
echo "gate_fall_ps = $&gate_fall_ps"

* IREF open, with nothing left on the pin
alter @iiref[dc] = 0
tran 1n 3u
meas tran open_enable max v(xbias.enable) from=1u to=3u
meas tran open_gated max v(decide_gated) from=1u to=3u
meas tran open_check_node min v(xbias.check_node) from=1.5u to=3u
meas tran open_vbc avg v(vbc) from=1.5u to=3u
meas tran open_current avg i(vdda) from=1.5u to=3u
let open_enable_mv = open_enable * 1e3
let open_gated_mv = open_gated * 1e3
let open_check_node_mv = open_check_node * 1e3
let open_vbc_mv = open_vbc * 1e3
let open_vdda_na = -open_current * 1e9
echo "open_enable_mv = $&open_enable_mv"
echo "open_gated_mv = $&open_gated_mv"
echo "open_check_node_mv = $&open_check_node_mv"
echo "open_vbc_mv = $&open_vbc_mv"
echo "open_vdda_na = $&open_vdda_na"
shell sh $ROOT/benches/cpu_time.sh
quit
.endc
.end
