# Crossings

This file is written by `make crossings` through benches/crossings.py, from the output of the command below.
Each block's shortest bench runs on the schematic at the crossings of process, supply and temperature, and with
the passives' worst case against the devices' best and the reverse, as benches/crossings.toml defines them.
Rows with mismatch samples run two samples here, so their sigma is only a sign that the bench works.

Run on 2026-12-26 with `signoff sim benches/crossings.toml slice_decide latch_offset delay_taps bias_op margin_in_place --corner ss_cold_high,ff_hot_low,ss_hot_low,ff_cold_high,ff_hot_passives_wcs,ss_cold_passives_bcs,ss_cold_equal,ff_hot_equal --samples 2 --out build/crossings`.

| Row | Limit | ss_cold_high | ff_hot_low | ss_hot_low | ff_cold_high | ff_hot_passives_wcs | ss_cold_passives_bcs | ss_cold_equal | ff_hot_equal |
|---|---|---|---|---|---|---|---|---|---|
| decide_margin | at least 0.8, at most 1.25 | 0.9375 | 0.9609 | 0.9609 | 0.9141 | 0.9375 | 0.9609 | 1.008 | 0.9141 |
| decide_offset | at least -6.7, at most 6.7 | -0.7926 nA | 1.001 nA | -0.69 nA | -1.102 nA | 1.083 nA | -0.7151 nA | 0.7151 nA | 1.083 nA |
| decide_errors | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| latch_offset_sigma_tt | no limit | 0.5481 nA | 1.3 nA | 0.814 nA | 0.6581 nA | 1.446 nA | 0.5353 nA | 0.4683 nA | 1.446 nA |
| pair_difference_sigma_tt | no limit | 270.8 nA | 170.5 nA | 153.1 nA | 296.4 nA | 196.2 nA | 233.5 nA | 233.5 nA | 196.2 nA |
| delay_last_tap | at most 200 | 71.86 ns | 78 ns | 86.72 ns | 59.42 ns | 95.71 ns | 68.03 ns | 75.34 ns | 89.26 ns |
| delay_insertion | at least 1 | 4.708 ns | 4.579 ns | 5.91 ns | 3.502 ns | 5.212 ns | 5.131 ns | 5.57 ns | 4.824 ns |
| delay_insertion_vddd_high (vddd=1.32) | at least 1 | 4.708 ns | 4.476 ns | 5.782 ns | 3.502 ns | 5.212 ns | 4.858 ns | 5.334 ns | 4.824 ns |
| delay_last_tap_vddd_low (vddd=1.08) | at most 200 | 72.07 ns | 78 ns | 86.72 ns | 59.56 ns | 95.82 ns | 68.03 ns | 75.34 ns | 89.35 ns |
| bias_static | at most 4 | 3.462 uA | 3.402 uA | 3.155 uA | 3.919 uA | 3.468 uA | 3.389 uA | 3.389 uA | 3.468 uA |
| in_place_margin_first | at least 0.8, at most 1.25 | 0.9881 to 0.9883 | 0.987 to 0.9872 | 1.001 to 1.002 | 0.9675 to 0.9675 | 0.9671 to 0.9676 | 1.014 to 1.015 | 1.016 to 1.016 | 0.9663 to 0.9666 |
| in_place_margin_last | at least 0.8, at most 1.25 | 0.9507 to 0.9509 | 0.9519 to 0.952 | 0.9721 to 0.9731 | 0.927 to 0.927 | 0.9335 to 0.9338 | 0.9721 to 0.9722 | 0.9788 to 0.9789 | 0.9276 to 0.9277 |

## Other output

None.
