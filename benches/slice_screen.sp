* slice_screen: one slice through the 24-decision screen, with the bias block's outputs held at its operating point
* behind its output resistance

.param noise_sigma=0 noise_step=1u noise_change=0.2u

vdda vdda 0 {vdd}
.include held_sources.spice

* route of VBC and VBM outside the bias block, the analog top's 10 fF and the 3 fF rails of four cores
xvbcroute vbc 0 cparasitic c=22f
xvbmroute vbm 0 cparasitic c=22f

* 24 decisions at 1 MHz, margin legs changed after the 8th and 16th falling edges
vck ck_drive 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rck ck_drive ck 1k
vmp mp_drive 0 pwl(0 0 8.002u 0 8.003u {vdd} 16.002u {vdd} 16.003u 0)
rmp mp_drive mp 1k
vmn mn_drive 0 pwl(0 0 16.002u 0 16.003u {vdd})
rmn mn_drive mn 1k

* the slice's own supply current, apart from the bias block's in the screen on the bias block
vslicesupply vdda slice_vdda 0
xdut ck mp mn vbc vbm q v slice_vdda 0 slice
xqload q 0 cparasitic c=5f
xvload v 0 cparasitic c=5f

.include slice_wiring.spice
xwiring xdut.dp xdut.dn slice_wiring

* Devices are silent in a transient, so the pair's noise is injected as a seeded random current, one value a
* decision, changed during precharge. It is the noise of a held copy of the current generation unit from the .noise
* run below, integrated up to 16 MHz (the bandwidth of a 31 ns integration), and is an estimate.
inoise xdut.dp 0 dc 0 trrandom(2 {noise_step} {noise_change} {noise_sigma} 0)

.include noise_copy.spice

* The default charge tolerance is larger than the gate charge of any device in the slice, so the step was not cut
* ahead of regeneration and about 1 run in 100 stopped with a time step too small. It is set to 0.1 fC here.
.option chgtol=1e-16

* The held VBC is a node much faster than the output step. With the trapezoidal rule, plain or damped (xmu 0.4),
* 2 of 256 runs at tt stopped with a time step too small at vbc as the latch regenerated, so Gear integration is
* taken here. With the latch tail opened by DP and DN one draw in 256 still stopped there after a 5 ns step, so the
* largest step is 2 ns.
.option method=gear

.meas tran screen_charge integ i(vslicesupply) from=0.5u to=24.5u
.meas tran screen_energy_pj param='screen_charge * vdd * 1e12'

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

tran 5n 24.5u 0 2n
echo "noise_na = $noise_text"
wrdata screen.txt v(ck) v(q) v(v) v(xdut.dp) v(xdut.dn)
shell sh $ROOT/benches/cpu_time.sh
quit
.endc
