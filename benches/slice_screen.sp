* slice_screen: one slice through the 24-decision screen, with its bias
.include ../circuits/slice.spice
.include ../circuits/bias.spice

.param vdd=1.2 noise_sigma=0 noise_step=1u noise_change=0.2u

* supplies and reference
vdda vdda 0 {vdd}
iiref vdda vbc dc 2u
rirefout vdda vbc 10meg

* controls, code 3, through a source resistance
vbias_en bias_en_drive 0 {vdd}
rbias_en bias_en_drive bias_en 1k
vtrim0 trim0_drive 0 {vdd}
rtrim0 trim0_drive trimq0 1k
vtrim1 trim1_drive 0 {vdd}
rtrim1 trim1_drive trimq1 1k
vtrim2 trim2_drive 0 0
rtrim2 trim2_drive trimq2 1k
xbias vbc bias_en trimq0 trimq1 trimq2 vbm vbn vbp vdda 0 bias

* 24 decisions at 1 MHz, margin legs changed after the 8th and 16th falling edges
vck ck_drive 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rck ck_drive ck 1k
vmp mp_drive 0 pwl(0 0 8.002u 0 8.003u {vdd} 16.002u {vdd} 16.003u 0)
rmp mp_drive mp 1k
vmn mn_drive 0 pwl(0 0 16.002u 0 16.003u {vdd})
rmn mn_drive mn 1k

xdut ck mp mn vbc vbm q v vdda 0 slice
xqload q 0 cparasitic c=5f
xvload v 0 cparasitic c=5f

* Devices are silent in a transient, so the pair's noise is injected as a seeded random current, one value a
* decision, changed during precharge. It is the noise of a held copy of the current generation unit from the .noise
* run below, integrated up to 16 MHz (the bandwidth of a 31 ns integration), and is an estimate.
inoise xdut.dp 0 dc 0 trrandom(2 {noise_step} {noise_change} {noise_sigma} 0)

* noise copy of the pair, drains held at mid-ramp
xnoise vdda vbc noise_p noise_n noise_s 0 cgu
vholdp noise_hold_p 0 {vdd - 0.3} ac 1
vholdn noise_hold_n 0 {vdd - 0.3}
vsensep noise_hold_p noise_p 0
vsensen noise_hold_n noise_n 0
hdiffp noise_out noise_mid vsensep 1
hdiffn noise_mid 0 vsensen -1
rnoiseout noise_out 0 1g

.meas tran fall_p when v(xdut.dp)='vdd/2' fall=1
.meas tran fall_n when v(xdut.dn)='vdd/2' fall=1
.meas tran skew_ns param='(fall_n - fall_p) * 1e9'

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* pair difference current over the decision bandwidth
noise v(noise_out) vholdp dec 20 40k 16meg
setplot noise2
let sigma = onoise_total
let noise_na = sigma * 1e9
set sigma_text = "$&sigma"
set noise_text = "$&noise_na"
alterparam noise_sigma = $sigma_text
reset

tran 5n 24.5u
echo "noise_na = $noise_text"
wrdata screen.txt v(ck) v(q) v(v) v(xdut.dp) v(xdut.dn)
rusage totalcputime
quit
.endc
.end
