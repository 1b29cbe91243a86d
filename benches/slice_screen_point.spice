* bias block at code 3, after every device of the screen
.include bias_fixture.spice

.control
set num_threads=1
op
let held_vbc = v(vbc)
let held_vbm = v(vbm)
echo "held vbc = $&held_vbc"
echo "held vbm = $&held_vbm"
shell sh $ROOT/benches/cpu_time.sh
quit
.endc
