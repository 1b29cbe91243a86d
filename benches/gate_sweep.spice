* a pair device drawn without mismatch, its current against its gate at the drain voltage of a decision
vsweepgate sweep_gate 0 dc 0
vsweepdrain decision sweep_drain 0
xsweep sweep_drain sweep_gate 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u mm_ok=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vsweepgate 0.1 0.8 2m
wrdata gate_sweep.txt i(vsweepdrain)
destroy all
.endc
