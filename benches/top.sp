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

* Slice outputs cross straight into the controller's bridges with their wire loads. Kit buffers there cost
* a sixth of the run, and the bridges' threshold at half of VDDD stands for the controller's input cells.
xwq0 q0 0 cparasitic c=5f
xwq1 q1 0 cparasitic c=5f
xwq2 q2 0 cparasitic c=5f
xwq3 q3 0 cparasitic c=5f
xwq4 q4 0 cparasitic c=5f
xwq5 q5 0 cparasitic c=5f
xwq6 q6 0 cparasitic c=5f
xwq7 q7 0 cparasitic c=5f
xwq8 q8 0 cparasitic c=5f
xwq9 q9 0 cparasitic c=5f
xwq10 q10 0 cparasitic c=5f
xwq11 q11 0 cparasitic c=5f
xwq12 q12 0 cparasitic c=5f
xwq13 q13 0 cparasitic c=5f
xwq14 q14 0 cparasitic c=5f
xwq15 q15 0 cparasitic c=5f
xwv0 v0 0 cparasitic c=5f
xwv1 v1 0 cparasitic c=5f
xwv2 v2 0 cparasitic c=5f
xwv3 v3 0 cparasitic c=5f
xwv4 v4 0 cparasitic c=5f
xwv5 v5 0 cparasitic c=5f
xwv6 v6 0 cparasitic c=5f
xwv7 v7 0 cparasitic c=5f
xwv8 v8 0 cparasitic c=5f
xwv9 v9 0 cparasitic c=5f
xwv10 v10 0 cparasitic c=5f
xwv11 v11 0 cparasitic c=5f
xwv12 v12 0 cparasitic c=5f
xwv13 v13 0 cparasitic c=5f
xwv14 v14 0 cparasitic c=5f
xwv15 v15 0 cparasitic c=5f

* controller outputs to the analog top through kit buffers
xbdecide decide_a decide vddd 0 sg13g2_buf_1
xbbias_en bias_en_a bias_en vddd 0 sg13g2_buf_1
xbmp mp_a mp vddd 0 sg13g2_buf_1
xbmn mn_a mn vddd 0 sg13g2_buf_1
xbtrimq0 trimq0_a trimq0 vddd 0 sg13g2_buf_1
xbtrimq1 trimq1_a trimq1 vddd 0 sg13g2_buf_1
xbtrimq2 trimq2_a trimq2 vddd 0 sg13g2_buf_1

ainputs [clk rst_n en trim_low trim_high q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 v15 v14 v13 v12 v11 v10 v9 v8 v7 v6 v5 v4 v3 v2 v1 v0]
+ [d_clk d_rst_n d_en d_trim_low d_trim_high d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 d_v15 d_v14 d_v13 d_v12 d_v11 d_v10 d_v9 d_v8 d_v7 d_v6 d_v5 d_v4 d_v3 d_v2 d_v1 d_v0] input_bridge
.model input_bridge adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p

acontroller [d_clk d_rst_n d_en d_trim_low d_trim_high d_trim_high d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 d_v15 d_v14 d_v13 d_v12 d_v11 d_v10 d_v9 d_v8 d_v7 d_v6 d_v5 d_v4 d_v3 d_v2 d_v1 d_v0]
+ [d_decide d_mp d_mn d_bias_en d_trimq2 d_trimq1 d_trimq0 d_id15 d_id14 d_id13 d_id12 d_id11 d_id10 d_id9 d_id8 d_id7 d_id6 d_id5 d_id4 d_id3 d_id2 d_id1 d_id0 d_mask15 d_mask14 d_mask13 d_mask12 d_mask11 d_mask10 d_mask9 d_mask8 d_mask7 d_mask6 d_mask5 d_mask4 d_mask3 d_mask2 d_mask1 d_mask0 d_sdo d_id_valid] controller_model
.model controller_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/controller.vvp"]

aoutputs [d_decide d_mp d_mn d_bias_en d_trimq2 d_trimq1 d_trimq0 d_id15 d_id14 d_id13 d_id12 d_id11 d_id10 d_id9 d_id8 d_id7 d_id6 d_id5 d_id4 d_id3 d_id2 d_id1 d_id0 d_mask15 d_mask14 d_mask13 d_mask12 d_mask11 d_mask10 d_mask9 d_mask8 d_mask7 d_mask6 d_mask5 d_mask4 d_mask3 d_mask2 d_mask1 d_mask0 d_sdo d_id_valid]
+ [decide mp mn bias_en trimq2 trimq1 trimq0 id15 id14 id13 id12 id11 id10 id9 id8 id7 id6 id5 id4 id3 id2 id1 id0 mask15 mask14 mask13 mask12 mask11 mask10 mask9 mask8 mask7 mask6 mask5 mask4 mask3 mask2 mask1 mask0 sdo id_valid] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=0.5n t_fall=0.5n

.csparam analog_supply={vdd}
.csparam logic_threshold={vddd/2}

* Any XSPICE device lowers the truncation error factor to 1, and xtrtol puts it back to 7. The charge tolerance
* of 0.1 fC lets the step be cut ahead of each latch regeneration, where longer steps ended in a NaN iterate.
* The screen runs at reltol 1e-3, which gave the IDs, masks and valid cycles of 1e-4, and its screen power within
* 0.4 % at tt and 0.7 % at ff_hot, in the comparison of the design failure notes at under half the CPU time. The
* other whole-circuit decks keep 1e-4.
.option reltol=1e-3 chgtol=1e-16 xtrtol=7

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdda#branch clk rst_n en decide bias_en sdo id_valid id0 id1 id2 id3 id4 id5 id6 id7 id8 id9 id10 id11 id12 id13 id14 id15 mask0 mask1 mask2 mask3 mask4 mask5 mask6 mask7 mask8 mask9 mask10 mask11 mask12 mask13 mask14 mask15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
tran 20n 70u 0 5n
shell sh $ROOT/benches/cpu_time.sh

* analog power while the bias is on, reference included
meas tran bias_on when v(bias_en)=$&logic_threshold rise=1
meas tran bias_off when v(bias_en)=$&logic_threshold fall=1
meas tran supply_current avg i(vdda) from=$&bias_on to=$&bias_off
let power_uw = -supply_current * analog_supply * 1e6
echo "power_uw = $&power_uw"

linearize clk rst_n en decide bias_en sdo id_valid id0 id1 id2 id3 id4 id5 id6 id7 id8 id9 id10 id11 id12 id13 id14 id15 mask0 mask1 mask2 mask3 mask4 mask5 mask6 mask7 mask8 mask9 mask10 mask11 mask12 mask13 mask14 mask15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
wrdata top.txt v(clk) v(rst_n) v(en) v(decide) v(bias_en) v(sdo) v(id_valid) v(id0) v(id1) v(id2) v(id3) v(id4) v(id5) v(id6) v(id7) v(id8) v(id9) v(id10) v(id11) v(id12) v(id13) v(id14) v(id15) v(mask0) v(mask1) v(mask2) v(mask3) v(mask4) v(mask5) v(mask6) v(mask7) v(mask8) v(mask9) v(mask10) v(mask11) v(mask12) v(mask13) v(mask14) v(mask15) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
quit
.endc
.end
