* model parameters of the slice under test, after every device of the bench so that each keeps its draw

* CK is high in an operating point and rises once, at 5 ns, in a transient
vck ck_drive 0 dc {vdd} pwl(0 0 5n 0 6n {vdd})
vmp mp_drive 0 dc 0
vmn mn_drive 0 dc 0

* DP and DN held at the middle of a decision for the operating points
* The 1 Ohm path is raised to 1 TOhm for the decisions, where it leaves about 1 pA on each node.
vdecision decision 0 {vdd - 0.375}
vdrainp decision drain_p 0
vdrainn decision drain_n 0
rdrainp drain_p xdut.dp 1
rdrainn drain_n xdut.dn 1

* equal sinks for the latch alone, a current generation unit drawn without mismatch
* They stay off until their switch is clocked, and the slice's own pair is turned off while they decide.
vsinkgate sink_gate 0 {held_vbc}
vtiltp sink_gate_p sink_gate dc 0
vtiltn sink_gate sink_gate_n dc 0
vsinkclock sink_clock 0 dc 0 pwl(0 0 5n 0 6n {vdd})
xsinkp xdut.dp sink_gate_p sink_source 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u mm_ok=0
xsinkn xdut.dn sink_gate_n sink_source 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u mm_ok=0
xsinkswitch sink_source sink_clock 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u mm_ok=0

* pair drawn without mismatch with 1 mV between its gates, the current that a threshold difference gives here
vscaletilt scale_gate vbc dc 1m
vscalep decision scale_p 0
vscalen decision scale_n 0
xscalep scale_p scale_gate 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u mm_ok=0
xscalen scale_n vbc 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u mm_ok=0

.control
set num_threads=1

* pair noise over the decision bandwidth, as in the screen
noise v(noise_out) vholdp dec 20 40k 16meg
setplot noise2
let noise_na = onoise_total * 1e9
set noise_text = "$&noise_na"
destroy all

* pair and margin legs at the drain voltage of a decision
op
let supply = v(vdda)
set supply_text = "$&supply"
let cgu = (i(vdrainp) + i(vdrainn)) / 2 * 1e9
let difference = (i(vdrainp) - i(vdrainn)) * 1e9
let threshold_gain = (i(vscalep) - i(vscalen)) * 1e9
set cgu_text = "$&cgu"
set difference_text = "$&difference"
set threshold_gain_text = "$&threshold_gain"
destroy all
alter vmp dc = $supply_text
op
let plus = (i(vdrainp) - i(vdrainn)) * 1e9 - $difference_text
set plus_text = "$&plus"
destroy all
alter vmp dc = 0
alter vmn dc = $supply_text
op
let minus = $difference_text - (i(vdrainp) - i(vdrainn)) * 1e9
set minus_text = "$&minus"
destroy all
alter vmn dc = 0

* latch alone between the equal sinks, pair off and drains free
alter vheldvbc dc = 0
alter rdrainp = 1e12
alter rdrainn = 1e12

* Bisection on the gate imbalance within 10 mV (about 50 nA), to 0.08 mV. The sinks sit at this draw's VBC, where a
* die with a low bias decides in up to 200 ns, so each decision is read at 400 ns. The 1 ns step limit moves the flip
* by well under a nanoampere, against the 0.5 ns and 0.1 nA of latch_offset.
let low = -0.01
let high = 0.01
let unresolved = 0
let k = 0
while k < 8
  let middle = (low + high) / 2
  let half = middle / 2
  alter vtiltp dc = $&half
  alter vtiltn dc = $&half
  * A failed measure leaves these zeros in place, which counts the step as unresolved.
  let decided = 0
  let resolved = 0
  tran 0.1n 400n 0 1n
  meas tran decided find v(q) at=399n
  meas tran resolved find v(v) at=399n
  if resolved < 0.7 * $supply_text
    let unresolved = unresolved + 1
  end
  if decided > 0.5 * $supply_text
    let high = middle
  else
    let low = middle
  end
  destroy all
  let k = k + 1
end

* imbalance of the sinks at the flip, read with the drains held again
let middle = (low + high) / 2
let half = middle / 2
alter vtiltp dc = $&half
alter vtiltn dc = $&half
alter rdrainp = 1
alter rdrainn = 1
alter vsinkclock dc = $supply_text
op
let offset = (i(vdrainp) - i(vdrainn)) * 1e9
set offset_text = "$&offset"
destroy all

* An unresolved step or a flip outside the searched range leaves offset_na unprinted, so the sample fails.
echo "noise_na = $noise_text"
echo "cgu_na = $cgu_text"
echo "difference_na = $difference_text"
echo "margin_plus_na = $plus_text"
echo "margin_minus_na = $minus_text"
echo "threshold_gain_na = $threshold_gain_text"
if unresolved > 0
  echo "a decision was unresolved at the end of the phase"
else
  if high = 0.01
    echo "the flip lies above the searched range"
  else
    if low = -0.01
      echo "the flip lies below the searched range"
    else
      echo "offset_na = $offset_text"
    end
  end
end
shell sh $ROOT/benches/cpu_time.sh
quit
.endc
