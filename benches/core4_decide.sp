* core4_decide: the four slices of one core with no mismatch, each deciding with the margin legs as the only imbalance
.include ../circuits/core4.spice
.include ../circuits/bias.spice

vdda vdda 0 {vdd}
.include bias_fixture.spice

* four decisions at 1 MHz, plus leg on for the first two and minus leg for the last two, changed during precharge
vck ck_drive 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rck0 ck_drive ck0 1k
rck1 ck_drive ck1 1k
rck2 ck_drive ck2 1k
rck3 ck_drive ck3 1k
vmp mp_drive 0 pwl(0 {vdd} 2.2u {vdd} 2.201u 0)
rmp mp_drive mp 1k
vmn mn_drive 0 pwl(0 0 2.2u 0 2.201u {vdd})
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

* The default charge tolerance exceeds the gate charge of the core's devices, so the step would not be cut ahead
* of regeneration. It is set to 0.1 fC, as in slice_screen.
.option chgtol=1e-16

.csparam supply={vdd}

.control
set num_threads=1
save v(q0) v(q1) v(q2) v(q3) v(v0) v(v1) v(v2) v(v3)
tran 2n 4.5u

* each slice read at the end of each decision, Q high with the plus leg and low with the minus leg
let errors = 0
let cases = 0
let decision = 0
while decision < 4
  let sample = decision * 1u + 0.99u
  let expected = 1
  if decision > 1
    let expected = 0
  end
  foreach slice 0 1 2 3
    meas tran decided find v(q$slice) at=$&sample
    meas tran resolved find v(v$slice) at=$&sample
    let got = 0
    if decided > 0.5 * supply
      let got = 1
    end
    if resolved < 0.7 * supply
      let got = -1
    end
    if got <> expected
      let errors = errors + 1
    end
    let cases = cases + 1
  end
  let decision = decision + 1
end

echo "decision_cases = $&cases"
echo "decision_errors = $&errors"
shell sh $ROOT/benches/cpu_time.sh
quit
.endc
.end
