* last_tap: one DECIDE rising edge through the delay line on its bias block, for mismatch runs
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

* supplies, the loads on their own
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vaux vaux 0 {vdd}

* reference and bias at code 3
* BIAS_EN and TRIMQ stay still through the run, so they are driven at the VDDA level without shifters.
iiref vdda vbc dc 2u
rirefout vdda vbc 10meg
vbias_en bias_en_drive 0 {vdd}
rbias_en bias_en_drive bias_en 1k
vtrim0 trim0_drive 0 {vdd}
rtrim0 trim0_drive trimq0 1k
vtrim1 trim1_drive 0 {vdd}
rtrim1 trim1_drive trimq1 1k
vtrim2 trim2_drive 0 0
rtrim2 trim2_drive trimq2 1k
xbias vbc bias_en decide_a trimq0 trimq1 trimq2 decide_gated vbm vbn vbp vdda 0 bias

* one decide edge at 20 ns, 1 ns rise, on the controller supply
* The run stops 230 ns after the edge, so a last tap later than that has no figure and fails.
vdecide decide_source 0 pwl(0 0 20n 0 21n {vddd})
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

* edge at half the supply
.meas tran rise_last trig v(decide) val='vddd/2' rise=1 targ v(ck15) val='vdd/2' rise=1
.meas tran last_ns param='rise_last * 1e9'

.control
set num_threads=1
save v(decide) v(ck15)
tran 1n 250n 0 5n
shell sh $ROOT/benches/cpu_time.sh
quit
.endc
.end
