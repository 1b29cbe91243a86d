* slice_decide: one slice with no mismatch against a known current imbalance
.include ../circuits/slice.spice
.include ../circuits/bias.spice

vdda vdda 0 {vdd}
.include bias_fixture.spice

* one decision, CK high from 0.5 us
vck ck_drive 0 pwl(0 0 0.5u 0 0.501u {vdd})
rck ck_drive ck 1k
vmp mp_drive 0 0
rmp mp_drive mp 1k
vmn mn_drive 0 0
rmn mn_drive mn 1k

xdut ck mp mn vbc vbm q v vdda 0 slice
xqload q 0 cparasitic c=5f
xvload v 0 cparasitic c=5f

.include slice_wiring.spice
xwiring xdut.dp xdut.dn slice_wiring

* known imbalance, an extra sink on DP while CK is high
iimbalance xdut.dp 0 pwl(0 0 0.5u 0 0.501u 0)

* copy of a margin leg, drain at the middle of a decision, to read the injected current
vmarginref margin_reference 0 {vdd - 0.375}
xmarginref margin_reference vbm 0 0 sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u

.csparam supply={vdd}

.control
set num_threads=1
let cases = 0
let errors = 0
let flips = vector(3)

* injected margin current
tran 2n 1u
meas tran reference_current avg i(vmarginref) from=0.6u to=0.9u
set reference_text = "$&reference_current"
destroy all
let unit = -$reference_text
let s = 0
while s < 3
  if s = 1
    alter vmp dc = $&supply
    alter vmn dc = 0
  end
  if s = 2
    alter vmp dc = 0
    alter vmn dc = $&supply
  end

  * bisection for the imbalance that flips the decision
  let low = -3 * unit
  let high = 3 * unit
  let k = 0
  while k < 7
    let middle = (low + high) / 2
    alter @iimbalance[pwl] = [ 0 0 0.5u 0 0.501u $&middle ]
    tran 2n 1u
    meas tran decided find v(q) at=0.99u
    if decided > 0.5 * supply
      let high = middle
    else
      let low = middle
    end
    destroy all
    let k = k + 1
  end
  let flips[s] = (low + high) / 2
  let s = s + 1
end

* known cases beyond and inside the margin, each resolved
let shares = vector(4)
let shares[0] = -1.5
let shares[1] = -0.5
let shares[2] = 0.5
let shares[3] = 1.5
let s = 1
while s < 3
  if s = 1
    alter vmp dc = $&supply
    alter vmn dc = 0
  end
  if s = 2
    alter vmp dc = 0
    alter vmn dc = $&supply
  end
  let k = 0
  while k < 4
    let imbalance = shares[k] * unit
    let expected = 0
    if s = 1
      if shares[k] > -1
        let expected = 1
      end
    end
    if s = 2
      if shares[k] > 1
        let expected = 1
      end
    end
    alter @iimbalance[pwl] = [ 0 0 0.5u 0 0.501u $&imbalance ]
    tran 2n 1u
    meas tran decided find v(q) at=0.99u
    meas tran resolved find v(v) at=0.99u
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
    destroy all
    let k = k + 1
  end
  let s = s + 1
end

let offset_na = flips[0] * 1e9
let margin_na = (flips[2] - flips[1]) / 2 * 1e9
let margin_ratio = margin_na / (unit * 1e9)
let injected_na = unit * 1e9
echo "offset_na = $&offset_na"
echo "margin_na = $&margin_na"
echo "injected_na = $&injected_na"
echo "margin_ratio = $&margin_ratio"
echo "decision_errors = $&errors"
shell sh $ROOT/benches/cpu_time.sh
quit
.endc
.end
