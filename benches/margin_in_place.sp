* margin_in_place: the whole analog circuit through three decisions, VBM and slots 0 and 15 read in place
.include ../circuits/mooring_id_analog.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* reference from a source with a real output impedance
iiref vdda iref dc 2u
rirefout vdda iref 10meg

* controls on the controller supply, 1 kohm and 2 ns edges
* BIAS_EN is high from the operating point, so VBM starts settled. Its settling after BIAS_EN rises is in bias_op.
* DECIDE rises at 0.1, 1.1 and 2.1 us. MP rises and MN follows on the falling DECIDE edges, as the controller
* changes them, so the three decisions are zero margin, plus margin and minus margin.
vbias_en bias_en_drive 0 {vddd}
rbias_en bias_en_drive bias_en 1k
vtrim0 trim0_drive 0 {vddd}
rtrim0 trim0_drive trimq0 1k
vtrim1 trim1_drive 0 {vddd}
rtrim1 trim1_drive trimq1 1k
vtrim2 trim2_drive 0 0
rtrim2 trim2_drive trimq2 1k
vdecide decide_drive 0 pulse(0 {vddd} 0.1u 2n 2n 498n 1u)
rdecide decide_drive decide 1k
vmp mp_drive 0 pwl(0 0 0.6u 0 0.602u {vddd} 1.6u {vddd} 1.602u 0)
rmp mp_drive mp 1k
vmn mn_drive 0 pwl(0 0 1.6u 0 1.602u {vddd})
rmn mn_drive mn 1k

xanalog iref decide bias_en mp mn trimq0 trimq1 trimq2
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ v0 v1 v2 v3 v4 v5 v6 v7 v8 v9 v10 v11 v12 v13 v14 v15
+ vdda 0 vddd 0 mooring_id_analog

* controller input loads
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

* known imbalance on slots 0 and 15 through the zero-margin decision, set to the injected current before the run
* The inner nodes are named as in the extracted core, whose slices are flat (xs0_dp). signoff renames only the nodes
* of a drawn cell that the deck places itself, and here the cores sit inside the analog top.
iimbalance0 xanalog.xcore0.xs0_dp 0 pwl(0 0 0.05u 0 0.051u 0 0.8u 0 0.801u 0)
iimbalance15 xanalog.xcore3.xs3_dp 0 pwl(0 0 0.05u 0 0.051u 0 0.8u 0 0.801u 0)

* copy of a margin leg, drain at the middle of a decision, to read the injected current
* Its gate follows VBM through a unity buffer so that the probe adds no load to the net it measures.
evbmcopy vbm_copy 0 xanalog.vbm 0 1
vmarginref margin_reference 0 {vdd - 0.375}
xmarginref margin_reference vbm_copy 0 0 sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u

.csparam supply={vdd}

* The step must be cut ahead of each regeneration, so device charges count in the truncation error here as in
* the screens. With the default tolerance the run at ff, -40 C and 1.32 V stopped 40 ns into the plus decision.
.option chgtol=1e-16

.control
set num_threads=1

* injected current at the settled bias
op
let reference = -i(vmarginref)
set reference_text = "$&reference"
destroy all
alter @iimbalance0[pwl] = [ 0 0 0.05u 0 0.051u $reference_text 0.8u $reference_text 0.801u 0 ]
alter @iimbalance15[pwl] = [ 0 0 0.05u 0 0.051u $reference_text 0.8u $reference_text 0.801u 0 ]

* The margin is read from DP and DN, so the step is held to slice_decide's 2 ns.
save xanalog.vbm xanalog.xcore0.xs0_dp xanalog.xcore0.xs0_dn xanalog.xcore3.xs3_dp xanalog.xcore3.xs3_dn xanalog.xcore0.xs0_xlatch_oa xanalog.xcore3.xs3_xlatch_oa
tran 2n 2.4u 0 2n
shell sh $ROOT/benches/cpu_time.sh

* vbm against its settled value
meas tran vbm_settled avg v(xanalog.vbm) from=50n to=100n
meas tran vbm_low_zero min v(xanalog.vbm) from=0.1u to=0.6u
meas tran vbm_low_plus min v(xanalog.vbm) from=1.1u to=1.6u
meas tran vbm_low_minus min v(xanalog.vbm) from=2.1u to=2.4u
meas tran vbm_high max v(xanalog.vbm) from=0.6u to=2.1u
let vbm_settled_mv = vbm_settled * 1e3
let lows = vector(3)
let lows[0] = vbm_low_zero
let lows[1] = vbm_low_plus
let lows[2] = vbm_low_minus
let vbm_droop_mv = (vbm_settled - vecmin(lows)) * 1e3
let vbm_overshoot_mv = (vbm_high - vbm_settled) * 1e3

* margin read from DP and DN in place
* The split between DN and DP is read where their mean crosses the level at which the zero-margin decision
* started to regenerate (OA through 5 % of VDDA). Up to there the split is the integrated current difference,
* so the known imbalance of the zero-margin decision scales it into a current, and each margin reads as the
* shift of the flip point that slice_decide finds by bisection.
let onset = 0.05 * supply
let mean0 = (v(xanalog.xcore0.xs0_dp) + v(xanalog.xcore0.xs0_dn)) / 2
let split0 = v(xanalog.xcore0.xs0_dn) - v(xanalog.xcore0.xs0_dp)
let mean15 = (v(xanalog.xcore3.xs3_dp) + v(xanalog.xcore3.xs3_dn)) / 2
let split15 = v(xanalog.xcore3.xs3_dn) - v(xanalog.xcore3.xs3_dp)
meas tran onset0 when v(xanalog.xcore0.xs0_xlatch_oa)=$&onset rise=1 from=0.1u to=0.6u
meas tran onset15 when v(xanalog.xcore3.xs3_xlatch_oa)=$&onset rise=1 from=0.1u to=0.6u
meas tran level0 find mean0 at=$&onset0
meas tran level15 find mean15 at=$&onset15
meas tran read_zero0 when mean0=$&level0 fall=1 from=0.1u to=0.6u
meas tran read_plus0 when mean0=$&level0 fall=1 from=1.1u to=1.6u
meas tran read_minus0 when mean0=$&level0 fall=1 from=2.1u to=2.4u
meas tran read_zero15 when mean15=$&level15 fall=1 from=0.1u to=0.6u
meas tran read_plus15 when mean15=$&level15 fall=1 from=1.1u to=1.6u
meas tran read_minus15 when mean15=$&level15 fall=1 from=2.1u to=2.4u
meas tran split_zero0 find split0 at=$&read_zero0
meas tran split_plus0 find split0 at=$&read_plus0
meas tran split_minus0 find split0 at=$&read_minus0
meas tran split_zero15 find split15 at=$&read_zero15
meas tran split_plus15 find split15 at=$&read_plus15
meas tran split_minus15 find split15 at=$&read_minus15

* report, each margin on its own
let reference_na = $reference_text * 1e9
let level_slot0_mv = level0 * 1e3
let level_slot15_mv = level15 * 1e3
let plus_ratio_slot0 = split_plus0 / split_zero0
let minus_ratio_slot0 = -split_minus0 / split_zero0
let plus_ratio_slot15 = split_plus15 / split_zero15
let minus_ratio_slot15 = -split_minus15 / split_zero15
echo "reference_na = $&reference_na"
echo "vbm_settled_mv = $&vbm_settled_mv"
echo "vbm_droop_mv = $&vbm_droop_mv"
echo "vbm_overshoot_mv = $&vbm_overshoot_mv"
echo "level_slot0_mv = $&level_slot0_mv"
echo "level_slot15_mv = $&level_slot15_mv"
echo "plus_ratio_slot0 = $&plus_ratio_slot0"
echo "minus_ratio_slot0 = $&minus_ratio_slot0"
echo "plus_ratio_slot15 = $&plus_ratio_slot15"
echo "minus_ratio_slot15 = $&minus_ratio_slot15"
echo "margin_ratio_slot0 = $&plus_ratio_slot0"
echo "margin_ratio_slot0 = $&minus_ratio_slot0"
echo "margin_ratio_slot15 = $&plus_ratio_slot15"
echo "margin_ratio_slot15 = $&minus_ratio_slot15"
quit
.endc
.end
