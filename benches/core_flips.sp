* core_flips: one four-slice core screened at its corner and at typical, keeping its mismatch draw, with the bias
* block's outputs held at its operating point at each, behind its output resistance

.param noise_corner=0 noise_typical=0 noise_step=1u noise_change=0.2u

vdda vdda 0 {vdd}
.include held_sources.spice

* route of VBC and VBM outside the bias block, the analog top's 10 fF and the 3 fF rails of the three other cores
xvbcroute vbc 0 cparasitic c=19f
xvbmroute vbm 0 cparasitic c=19f

* 24 decisions at 1 MHz through kit clock drivers, margin legs changed after the 8th and 16th falling edges
vck ck_source 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rck ck_source ck 1k
xbck0 ck0 ck vdda 0 sg13g2_buf_1
xbck1 ck1 ck vdda 0 sg13g2_buf_1
xbck2 ck2 ck vdda 0 sg13g2_buf_1
xbck3 ck3 ck vdda 0 sg13g2_buf_1
vmp mp_drive 0 pwl(0 0 8.002u 0 8.003u {vdd} 16.002u {vdd} 16.003u 0)
rmp mp_drive mp 1k
vmn mn_drive 0 pwl(0 0 16.002u 0 16.003u {vdd})
rmn mn_drive mn 1k

xcore ck0 ck1 ck2 ck3 mp mn vbc vbm q0 q1 q2 q3 v0 v1 v2 v3 vdda 0 core4
xwq0 q0 0 cparasitic c=5f
xwq1 q1 0 cparasitic c=5f
xwq2 q2 0 cparasitic c=5f
xwq3 q3 0 cparasitic c=5f
xwv0 v0 0 cparasitic c=5f
xwv1 v1 0 cparasitic c=5f
xwv2 v2 0 cparasitic c=5f
xwv3 v3 0 cparasitic c=5f

* Devices are silent in a transient, so each pair's noise is a seeded random current, one value a decision, changed
* during precharge. It is the noise of a held copy of one pair from the .noise run below, integrated up to 16 MHz
* (the bandwidth of a 31 ns integration), and is an estimate.
* Each screen has its own sources, so the two screens see independent noise.
inoise0 xcore.xs0.dp 0 dc 0 trrandom(2 {noise_step} {noise_change} {noise_corner} 0)
inoise1 xcore.xs1.dp 0 dc 0 trrandom(2 {noise_step} {noise_change} {noise_corner} 0)
inoise2 xcore.xs2.dp 0 dc 0 trrandom(2 {noise_step} {noise_change} {noise_corner} 0)
inoise3 xcore.xs3.dp 0 dc 0 trrandom(2 {noise_step} {noise_change} {noise_corner} 0)
itypical0 xcore.xs0.dp 0 dc 0 trrandom(2 {noise_step} {noise_change} {noise_typical} 0)
itypical1 xcore.xs1.dp 0 dc 0 trrandom(2 {noise_step} {noise_change} {noise_typical} 0)
itypical2 xcore.xs2.dp 0 dc 0 trrandom(2 {noise_step} {noise_change} {noise_typical} 0)
itypical3 xcore.xs3.dp 0 dc 0 trrandom(2 {noise_step} {noise_change} {noise_typical} 0)

.include noise_copy.spice

* The default charge tolerance is larger than the gate charge of any device in the core, so the step was not
* cut ahead of a latch turning regenerative, and 7 of 32 runs at ss_cold stopped with a time step too small.
* It is set to 0.1 fC here, as in slice_screen. reltol 1e-3 gave the flips and unmasked shares of 1e-4, and resolve
* times within 1 %, in the comparison of the design failure notes at under half the CPU time.
.option reltol=1e-3 chgtol=1e-16

* VBC now sits behind the bias block's output resistance with a few tens of femtofarads, a node about five times
* faster than the 5 ns step limit, and the undamped trapezoidal rule rang on it until two of 32 runs at ss_cold ended
* in a NaN iterate. The damped rule (xmu 0.4) ran both through at less cost than Gear integration or a 2 ns limit.
.option xmu=0.4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* screen at the corner
noise v(noise_out) vholdp dec 20 40k 16meg
setplot noise2
let sigma = onoise_total
set sigma_text = "$&sigma"
alterparam noise_corner = $sigma_text
reset
tran 5n 24.5u
wrdata corner.txt v(ck0) v(q0) v(v0) v(q1) v(v1) v(q2) v(v2) v(q3) v(v3)
destroy all
.endc

.include typical_corner.spice

.control
* screen at typical, 1.2 V and 27 C, with the same draw
alterparam vdd = 1.2
alterparam noise_corner = 0
alterparam held_vbc = $held_vbc_typical
alterparam held_vbm = $held_vbm_typical
alterparam held_vbc_resistance = $held_vbc_typical_resistance
alterparam held_vbm_resistance = $held_vbm_typical_resistance
reset
option temp = 27
noise v(noise_out) vholdp dec 20 40k 16meg
setplot noise2
let sigma = onoise_total
set sigma_text = "$&sigma"
alterparam noise_typical = $sigma_text
reset
option temp = 27
tran 5n 24.5u
wrdata typical.txt v(ck0) v(q0) v(v0) v(q1) v(v1) v(q2) v(v2) v(q3) v(v3)
shell sh $ROOT/benches/cpu_time.sh
quit
.endc
