* latch_offset: the latch alone under mismatch, the sink imbalance that flips its decision
.include ../circuits/latch.spice
.include slice_wiring.spice

vdda vdda 0 {vdd}

* cgu bias, IREF into the bias block's 16-finger replica
iiref vdda vbc dc 2u
rirefout vdda vbc 10meg
* The replica has no mismatch, so every sample is judged at the design's I_C.
xreplica1 vbc vbc 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u mm_ok=0
xreplica2 vbc vbc 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u mm_ok=0
xreplica3 vbc vbc 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u mm_ok=0
xreplica4 vbc vbc 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u mm_ok=0
xreplica5 vbc vbc 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u mm_ok=0
xreplica6 vbc vbc 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u mm_ok=0
xreplica7 vbc vbc 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u mm_ok=0
xreplica8 vbc vbc 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u mm_ok=0
xreplica9 vbc vbc 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u mm_ok=0
xreplica10 vbc vbc 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u mm_ok=0
xreplica11 vbc vbc 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u mm_ok=0
xreplica12 vbc vbc 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u mm_ok=0
xreplica13 vbc vbc 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u mm_ok=0
xreplica14 vbc vbc 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u mm_ok=0
xreplica15 vbc vbc 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u mm_ok=0
xreplica16 vbc vbc 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u mm_ok=0
xvbcwire vbc 0 cparasitic c=20f

* imbalance, split between the two sink gates
vtiltp gate_p vbc dc 0
vtiltn vbc gate_n dc 0

* one decision, CK high from 5 ns
vck ck_drive 0 pwl(0 0 5n 0 6n {vdd})
rck ck_drive ck 1k

* latch, loaded as in the slice
xdut ck dp dn q v vdda 0 latch
xwiring dp dn slice_wiring
xqload q 0 cparasitic c=5f
xvload v 0 cparasitic c=5f

* equal sinks, a current generation unit drawn without mismatch
* mm_ok=0 takes the kit's mismatch off these devices alone, so the two sinks differ only by the imbalance.
xsinkp dp gate_p sink_source 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u mm_ok=0
xsinkn dn gate_n sink_source 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u mm_ok=0
xsinkswitch sink_source ck 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* copies of the sinks and a cgu pair of the same die, drains at the middle of a decision
vdecision decision 0 {vdd - 0.375}
vreferencep decision reference_p 0
vreferencen decision reference_n 0
xreferencep reference_p gate_p 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u mm_ok=0
xreferencen reference_n gate_n 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u mm_ok=0
vpairp decision pair_p 0
vpairn decision pair_n 0
xpairp pair_p vbc 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpairn pair_n vbc 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* The default charge tolerance is larger than the gate charge of the latch devices, and 2 of 32 runs at
* ss_cold stopped with a time step too small at VBC soon after CK rose. It is set to 0.1 fC, as in slice_screen.
.option chgtol=1e-16

.csparam supply={vdd}

.control
set num_threads=1

* sink current and the pair's difference
op
let cgu = (i(vreferencep) + i(vreferencen)) / 2 * 1e9
let pair_difference = (i(vpairp) - i(vpairn)) * 1e9
set cgu_text = "$&cgu"
set pair_difference_text = "$&pair_difference"
destroy all

* bisection on the gate imbalance, within 10 mV (about 50 nA)
* The step is limited to 0.5 ns because at 2 ns the truncation error of the ramps moved single samples by up to
* 0.7 nA. At 0.25 ns no sample moved by more than one step of the search.
let low = -0.01
let high = 0.01
let unresolved = 0
let k = 0
while k < 10
  let middle = (low + high) / 2
  let half = middle / 2
  alter vtiltp dc = $&half
  alter vtiltn dc = $&half
  * A failed measure leaves these zeros in place, which counts the step as unresolved.
  let decided = 0
  let resolved = 0
  tran 0.1n 150n 0 0.5n
  meas tran decided find v(q) at=149n
  meas tran resolved find v(v) at=149n
  if resolved < 0.7 * supply
    let unresolved = unresolved + 1
  end
  if decided > 0.5 * supply
    let high = middle
  else
    let low = middle
  end
  destroy all
  let k = k + 1
end

* imbalance at the flip, as a current
let middle = (low + high) / 2
let half = middle / 2
alter vtiltp dc = $&half
alter vtiltn dc = $&half
op
let offset = (i(vreferencep) - i(vreferencen)) * 1e9
set offset_text = "$&offset"
destroy all

* An unresolved step or a flip outside the searched range leaves offset_na unprinted, so the row fails.
echo "cgu_na = $cgu_text"
echo "pair_difference_na = $pair_difference_text"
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
.end
