* reference_trip: the IREF at which the bias block's reference check passes and drops out, BIAS_EN high
.include ../circuits/bias.spice

vdda vdda 0 {vdd}
iiref vdda vbc dc 0
vbias_en bias_en 0 {vdd}
vtrim0 trimq0 0 {vdd}
vtrim1 trimq1 0 {vdd}
vtrim2 trimq2 0 0
xbias vbc bias_en 0 trimq0 trimq1 trimq2 decide_gated vbm vbn vbp vdda 0 bias

* The check holds either state over a range of IREF, so the sweep up starts from the failing state that
* BIAS_EN low leaves behind.
.nodeset v(xbias.check_node)={vdd}

.csparam half={vdd/2}

.control
set num_threads=1
dc iiref 0 2u 5n
meas dc pass when v(xbias.enable)=$&half rise=1
let pass_na = pass * 1e9
echo "pass_na = $&pass_na"

dc iiref 2u 0 -5n
meas dc drop when v(xbias.enable)=$&half fall=1
let drop_na = drop * 1e9
echo "drop_na = $&drop_na"
shell sh $ROOT/benches/cpu_time.sh
quit
.endc
.end
