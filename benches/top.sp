* top: the whole macro through one start-up screen, controller in d_cosim
* written by benches/top.py
.include ../circuits/mooring_id_analog.spice

* supplies ramp from 0 V
vdda vdda 0 pwl(0 0 2u {vdd})
vddd vddd 0 pwl(0 0 2u {vddd})

* reference from a source with a real output impedance
iiref vdda iref dc 2u
rirefout vdda iref 10meg

* reset, enable and trim 3 from the system
vrst rst_n 0 pwl(0 0 4u 0 4.002u {vddd})
ven en 0 pwl(0 0 5.2u 0 5.202u {vddd})
vtrimhigh trim_high 0 {vddd}
vtrimlow trim_low 0 0

* clock with real edges through a kit buffer
vclk clk_source 0 pulse(0 {vddd} 0.5u 2n 2n 498n 1u)
rclk clk_source clk_pin 1k
xbclk clk clk_pin vddd 0 sg13g2_buf_2

xanalog iref decide_a bias_en_a mp_a mn_a trimq0_a trimq1_a trimq2_a
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ v0 v1 v2 v3 v4 v5 v6 v7 v8 v9 v10 v11 v12 v13 v14 v15
+ vdda 0 vddd 0 mooring_id_analog

* slice outputs cross to the controller through kit buffers
xwq0 q0 0 cparasitic c=5f
xbq0 qb0 q0 vddd 0 sg13g2_buf_1
xwq1 q1 0 cparasitic c=5f
xbq1 qb1 q1 vddd 0 sg13g2_buf_1
xwq2 q2 0 cparasitic c=5f
xbq2 qb2 q2 vddd 0 sg13g2_buf_1
xwq3 q3 0 cparasitic c=5f
xbq3 qb3 q3 vddd 0 sg13g2_buf_1
xwq4 q4 0 cparasitic c=5f
xbq4 qb4 q4 vddd 0 sg13g2_buf_1
xwq5 q5 0 cparasitic c=5f
xbq5 qb5 q5 vddd 0 sg13g2_buf_1
xwq6 q6 0 cparasitic c=5f
xbq6 qb6 q6 vddd 0 sg13g2_buf_1
xwq7 q7 0 cparasitic c=5f
xbq7 qb7 q7 vddd 0 sg13g2_buf_1
xwq8 q8 0 cparasitic c=5f
xbq8 qb8 q8 vddd 0 sg13g2_buf_1
xwq9 q9 0 cparasitic c=5f
xbq9 qb9 q9 vddd 0 sg13g2_buf_1
xwq10 q10 0 cparasitic c=5f
xbq10 qb10 q10 vddd 0 sg13g2_buf_1
xwq11 q11 0 cparasitic c=5f
xbq11 qb11 q11 vddd 0 sg13g2_buf_1
xwq12 q12 0 cparasitic c=5f
xbq12 qb12 q12 vddd 0 sg13g2_buf_1
xwq13 q13 0 cparasitic c=5f
xbq13 qb13 q13 vddd 0 sg13g2_buf_1
xwq14 q14 0 cparasitic c=5f
xbq14 qb14 q14 vddd 0 sg13g2_buf_1
xwq15 q15 0 cparasitic c=5f
xbq15 qb15 q15 vddd 0 sg13g2_buf_1
xwv0 v0 0 cparasitic c=5f
xbv0 vb0 v0 vddd 0 sg13g2_buf_1
xwv1 v1 0 cparasitic c=5f
xbv1 vb1 v1 vddd 0 sg13g2_buf_1
xwv2 v2 0 cparasitic c=5f
xbv2 vb2 v2 vddd 0 sg13g2_buf_1
xwv3 v3 0 cparasitic c=5f
xbv3 vb3 v3 vddd 0 sg13g2_buf_1
xwv4 v4 0 cparasitic c=5f
xbv4 vb4 v4 vddd 0 sg13g2_buf_1
xwv5 v5 0 cparasitic c=5f
xbv5 vb5 v5 vddd 0 sg13g2_buf_1
xwv6 v6 0 cparasitic c=5f
xbv6 vb6 v6 vddd 0 sg13g2_buf_1
xwv7 v7 0 cparasitic c=5f
xbv7 vb7 v7 vddd 0 sg13g2_buf_1
xwv8 v8 0 cparasitic c=5f
xbv8 vb8 v8 vddd 0 sg13g2_buf_1
xwv9 v9 0 cparasitic c=5f
xbv9 vb9 v9 vddd 0 sg13g2_buf_1
xwv10 v10 0 cparasitic c=5f
xbv10 vb10 v10 vddd 0 sg13g2_buf_1
xwv11 v11 0 cparasitic c=5f
xbv11 vb11 v11 vddd 0 sg13g2_buf_1
xwv12 v12 0 cparasitic c=5f
xbv12 vb12 v12 vddd 0 sg13g2_buf_1
xwv13 v13 0 cparasitic c=5f
xbv13 vb13 v13 vddd 0 sg13g2_buf_1
xwv14 v14 0 cparasitic c=5f
xbv14 vb14 v14 vddd 0 sg13g2_buf_1
xwv15 v15 0 cparasitic c=5f
xbv15 vb15 v15 vddd 0 sg13g2_buf_1

* controller outputs to the analog top through kit buffers
xbdecide decide_a decide vddd 0 sg13g2_buf_1
xbbias_en bias_en_a bias_en vddd 0 sg13g2_buf_1
xbmp mp_a mp vddd 0 sg13g2_buf_1
xbmn mn_a mn vddd 0 sg13g2_buf_1
xbtrimq0 trimq0_a trimq0 vddd 0 sg13g2_buf_1
xbtrimq1 trimq1_a trimq1 vddd 0 sg13g2_buf_1
xbtrimq2 trimq2_a trimq2 vddd 0 sg13g2_buf_1

ainputs [clk rst_n en trim_low trim_high qb15 qb14 qb13 qb12 qb11 qb10 qb9 qb8 qb7 qb6 qb5 qb4 qb3 qb2 qb1 qb0 vb15 vb14 vb13 vb12 vb11 vb10 vb9 vb8 vb7 vb6 vb5 vb4 vb3 vb2 vb1 vb0]
+ [d_clk d_rst_n d_en d_trim_low d_trim_high d_qb15 d_qb14 d_qb13 d_qb12 d_qb11 d_qb10 d_qb9 d_qb8 d_qb7 d_qb6 d_qb5 d_qb4 d_qb3 d_qb2 d_qb1 d_qb0 d_vb15 d_vb14 d_vb13 d_vb12 d_vb11 d_vb10 d_vb9 d_vb8 d_vb7 d_vb6 d_vb5 d_vb4 d_vb3 d_vb2 d_vb1 d_vb0] input_bridge
.model input_bridge adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p

acontroller [d_clk d_rst_n d_en d_trim_low d_trim_high d_trim_high d_qb15 d_qb14 d_qb13 d_qb12 d_qb11 d_qb10 d_qb9 d_qb8 d_qb7 d_qb6 d_qb5 d_qb4 d_qb3 d_qb2 d_qb1 d_qb0 d_vb15 d_vb14 d_vb13 d_vb12 d_vb11 d_vb10 d_vb9 d_vb8 d_vb7 d_vb6 d_vb5 d_vb4 d_vb3 d_vb2 d_vb1 d_vb0]
+ [d_decide d_mp d_mn d_bias_en d_trimq2 d_trimq1 d_trimq0 d_id15 d_id14 d_id13 d_id12 d_id11 d_id10 d_id9 d_id8 d_id7 d_id6 d_id5 d_id4 d_id3 d_id2 d_id1 d_id0 d_mask15 d_mask14 d_mask13 d_mask12 d_mask11 d_mask10 d_mask9 d_mask8 d_mask7 d_mask6 d_mask5 d_mask4 d_mask3 d_mask2 d_mask1 d_mask0 d_sdo d_id_valid] controller_model
.model controller_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/controller.vvp"]

aoutputs [d_decide d_mp d_mn d_bias_en d_trimq2 d_trimq1 d_trimq0 d_id15 d_id14 d_id13 d_id12 d_id11 d_id10 d_id9 d_id8 d_id7 d_id6 d_id5 d_id4 d_id3 d_id2 d_id1 d_id0 d_mask15 d_mask14 d_mask13 d_mask12 d_mask11 d_mask10 d_mask9 d_mask8 d_mask7 d_mask6 d_mask5 d_mask4 d_mask3 d_mask2 d_mask1 d_mask0 d_sdo d_id_valid]
+ [decide mp mn bias_en trimq2 trimq1 trimq0 id15 id14 id13 id12 id11 id10 id9 id8 id7 id6 id5 id4 id3 id2 id1 id0 mask15 mask14 mask13 mask12 mask11 mask10 mask9 mask8 mask7 mask6 mask5 mask4 mask3 mask2 mask1 mask0 sdo id_valid] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=0.5n t_fall=0.5n

.csparam analog_supply={vdd}
.csparam logic_threshold={vddd/2}

* The XSPICE bridges cut trtol to 1, which is put back to 7. Gear integration, which does not ring on the stiff
* clock and switch nodes, keeps the longer steps from stopping runs with a time step too small.
.option method=gear xtrtol=7

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdda#branch clk rst_n en decide bias_en sdo id_valid id0 id1 id2 id3 id4 id5 id6 id7 id8 id9 id10 id11 id12 id13 id14 id15 mask0 mask1 mask2 mask3 mask4 mask5 mask6 mask7 mask8 mask9 mask10 mask11 mask12 mask13 mask14 mask15 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15
tran 20n 70u 0 5n
shell sh $ROOT/benches/cpu_time.sh

* analog power while the bias is on, reference included
meas tran bias_on when v(bias_en)=$&logic_threshold rise=1
meas tran bias_off when v(bias_en)=$&logic_threshold fall=1
meas tran supply_current avg i(vdda) from=$&bias_on to=$&bias_off
let power_uw = -supply_current * analog_supply * 1e6
echo "power_uw = $&power_uw"

linearize clk rst_n en decide bias_en sdo id_valid id0 id1 id2 id3 id4 id5 id6 id7 id8 id9 id10 id11 id12 id13 id14 id15 mask0 mask1 mask2 mask3 mask4 mask5 mask6 mask7 mask8 mask9 mask10 mask11 mask12 mask13 mask14 mask15 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15
wrdata top.txt v(clk) v(rst_n) v(en) v(decide) v(bias_en) v(sdo) v(id_valid) v(id0) v(id1) v(id2) v(id3) v(id4) v(id5) v(id6) v(id7) v(id8) v(id9) v(id10) v(id11) v(id12) v(id13) v(id14) v(id15) v(mask0) v(mask1) v(mask2) v(mask3) v(mask4) v(mask5) v(mask6) v(mask7) v(mask8) v(mask9) v(mask10) v(mask11) v(mask12) v(mask13) v(mask14) v(mask15) v(qb0) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7) v(qb8) v(qb9) v(qb10) v(qb11) v(qb12) v(qb13) v(qb14) v(qb15)
quit
.endc
.end
