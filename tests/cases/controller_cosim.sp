controller under d_cosim with fixed slice patterns

.param vddd=1.2
.option noinit

* digital sources
vclk clk 0 pulse(0 {vddd} 0.5u 2n 2n 498n 1u)
vrst rst_n 0 pwl(0 0 0.2u 0 0.202u {vddd})
ven en 0 pwl(0 0 2.3u 0 2.302u {vddd})
vhigh high 0 {vddd}
vlow low 0 0

* resolved from 100 ns after each rising clk edge until 50 ns after the falling one
vresolved resolved 0 pulse(0 {vddd} 0.6u 2n 2n 446n 1u)

ainputs [clk rst_n en high low resolved] [d_clk d_rst_n d_en d_high d_low d_resolved] adc
.model adc adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1n fall_delay=1n

* trim 3, q pattern 5a3f, v[1] stuck high, v[0] never high
acontroller [d_clk d_rst_n d_en
+ d_low d_high d_high
+ d_low d_high d_low d_high d_high d_low d_high d_low
+ d_low d_low d_high d_high d_high d_high d_high d_high
+ d_resolved d_resolved d_resolved d_resolved d_resolved d_resolved d_resolved d_resolved
+ d_resolved d_resolved d_resolved d_resolved d_resolved d_resolved d_high d_low]
+ [d_decide d_mp d_mn d_bias_en d_trimq2 d_trimq1 d_trimq0
+ d_id15 d_id14 d_id13 d_id12 d_id11 d_id10 d_id9 d_id8
+ d_id7 d_id6 d_id5 d_id4 d_id3 d_id2 d_id1 d_id0
+ d_mask15 d_mask14 d_mask13 d_mask12 d_mask11 d_mask10 d_mask9 d_mask8
+ d_mask7 d_mask6 d_mask5 d_mask4 d_mask3 d_mask2 d_mask1 d_mask0
+ d_sdo d_id_valid] controller_model

* the only path to the build folder
.model controller_model d_cosim simulation="ivlng" sim_args=["/tmp/work/controller/controller.vvp"]

aoutputs [d_decide d_mp d_mn d_bias_en d_trimq2 d_trimq1 d_trimq0
+ d_id15 d_id14 d_id13 d_id12 d_id11 d_id10 d_id9 d_id8
+ d_id7 d_id6 d_id5 d_id4 d_id3 d_id2 d_id1 d_id0
+ d_mask15 d_mask14 d_mask13 d_mask12 d_mask11 d_mask10 d_mask9 d_mask8
+ d_mask7 d_mask6 d_mask5 d_mask4 d_mask3 d_mask2 d_mask1 d_mask0
+ d_sdo d_id_valid]
+ [decide mp mn bias_en trimq2 trimq1 trimq0
+ id15 id14 id13 id12 id11 id10 id9 id8 id7 id6 id5 id4 id3 id2 id1 id0
+ mask15 mask14 mask13 mask12 mask11 mask10 mask9 mask8
+ mask7 mask6 mask5 mask4 mask3 mask2 mask1 mask0
+ sdo id_valid] dac
.model dac dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=1n t_fall=1n

.control
set num_threads=1
save clk id_valid
+ id15 id14 id13 id12 id11 id10 id9 id8 id7 id6 id5 id4 id3 id2 id1 id0
+ mask15 mask14 mask13 mask12 mask11 mask10 mask9 mask8
+ mask7 mask6 mask5 mask4 mask3 mask2 mask1 mask0
tran 10n 70u

* en rises at 2.3 us, so the third clk rise is the trigger edge
meas tran trigger when v(clk)=0.6 rise=3
meas tran valid when v(id_valid)=0.6 rise=1
let cycles = (valid - trigger) / 1u
print valid cycles

let last = length(time) - 1
let id_word = 0
let mask_word = 0
let weight = 1
let bit = 0
while bit < 16
  set index = "$&bit"
  let id_word = id_word + weight * (v(id$index)[last] gt 0.6)
  let mask_word = mask_word + weight * (v(mask$index)[last] gt 0.6)
  let weight = weight * 2
  let bit = bit + 1
end
* expected id 5a3c (23100) and mask 0003 (3)
print id_word mask_word
rusage totalcputime
quit
.endc

.end
