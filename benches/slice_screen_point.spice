* bias block at code 3, after every device of the screen
.include bias_fixture.spice

.control
set num_threads=1
op
let held_vbc = v(vbc)
let held_vbm = v(vbm)
echo "held vbc = $&held_vbc"
echo "held vbm = $&held_vbm"

* small-signal output resistance of the bias block at each held node
tf v(vbc) iiref
let held_vbc_resistance = output_impedance_at_v(vbc)
echo "held vbc_resistance = $&held_vbc_resistance"
tf v(vbm) iiref
let held_vbm_resistance = output_impedance_at_v(vbm)
echo "held vbm_resistance = $&held_vbm_resistance"
shell sh $ROOT/benches/cpu_time.sh
quit
.endc
