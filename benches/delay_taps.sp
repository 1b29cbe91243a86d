* delay_taps: the delay line on its bias block, driven from the controller supply through the level shifters
.include ../circuits/delay_line.spice
.include ../circuits/bias.spice
.include ../circuits/level_shifter.spice

* slice clock input
* The two gates take 8 fF of charge over the swing at tt, like a slice clock input.
.subckt slice_clock_load CK VDD VSS
Xgate_n out CK VSS VSS sg13_lv_nmos w=1.3u l=0.13u as=0.442p ad=0.442p ps=3.28u pd=3.28u
Xgate_p out CK VDD VDD sg13_lv_pmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u
Xwire CK VSS cparasitic c=3f
.ends slice_clock_load

* supplies, the loads on their own so that i(vdda) is the line, its bias and the shifters
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vaux vaux 0 {vdd}

* reference and bias at code 3
iiref vdda vbc dc 2u
rirefout vdda vbc 10meg
vbias_en bias_en_drive 0 {vddd}
rbias_en bias_en_drive bias_en 1k
vtrim0 trim0_drive 0 {vddd}
rtrim0 trim0_drive trimq0 1k
vtrim1 trim1_drive 0 {vddd}
rtrim1 trim1_drive trimq1 1k
vtrim2 trim2_drive 0 0
rtrim2 trim2_drive trimq2 1k
xlbias bias_en bias_en_a vddd 0 vdda 0 level_shifter
xltrim0 trimq0 trimq0_a vddd 0 vdda 0 level_shifter
xltrim1 trimq1 trimq1_a vddd 0 vdda 0 level_shifter
xltrim2 trimq2 trimq2_a vddd 0 vdda 0 level_shifter
xbias vbc bias_en_a decide_a trimq0_a trimq1_a trimq2_a decide_gated vbm vbn vbp vdda 0 bias

* decide, 1 MHz with 1 ns edges, on the controller supply
vdecide decide_source 0 pulse(0 {vddd} 100n 1n 1n 499n 1u)
rdecide decide_source decide 1k
xldecide decide decide_a vddd 0 vdda 0 level_shifter

xdut decide_gated vbn vbp ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15 vdda 0 delay_line

* slice loads
xload0 ck0 vaux 0 slice_clock_load
xload1 ck1 vaux 0 slice_clock_load
xload2 ck2 vaux 0 slice_clock_load
xload3 ck3 vaux 0 slice_clock_load
xload4 ck4 vaux 0 slice_clock_load
xload5 ck5 vaux 0 slice_clock_load
xload6 ck6 vaux 0 slice_clock_load
xload7 ck7 vaux 0 slice_clock_load
xload8 ck8 vaux 0 slice_clock_load
xload9 ck9 vaux 0 slice_clock_load
xload10 ck10 vaux 0 slice_clock_load
xload11 ck11 vaux 0 slice_clock_load
xload12 ck12 vaux 0 slice_clock_load
xload13 ck13 vaux 0 slice_clock_load
xload14 ck14 vaux 0 slice_clock_load
xload15 ck15 vaux 0 slice_clock_load

* edges at half the supply
.meas tran rise_first trig v(decide) val='vddd/2' rise=1 targ v(ck0) val='vdd/2' rise=1
.meas tran rise_last trig v(decide) val='vddd/2' rise=1 targ v(ck15) val='vdd/2' rise=1
.meas tran fall_last trig v(decide) val='vddd/2' fall=1 targ v(ck15) val='vdd/2' fall=1
.meas tran vdda_current avg i(vdda) from=100n to=1100n
.meas tran first_ns param='rise_first * 1e9'
.meas tran last_ns param='rise_last * 1e9'
.meas tran tap_ns param='(rise_last - rise_first) / 15 * 1e9'
.meas tran fall_last_ns param='fall_last * 1e9'
.meas tran vdda_ua param='-vdda_current * 1e6'

.control
set num_threads=1
save v(decide) v(ck0) v(ck15) i(vdda)
tran 0.5n 1150n
shell sh $ROOT/benches/cpu_time.sh
quit
.endc
.end
