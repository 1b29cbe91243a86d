# Crossings

This file is written by `make crossings` through benches/crossings.py, from the output of the command below.
Each block's shortest bench runs on the schematic at the crossings of process, supply and temperature, and with
the passives' worst case against the devices' best and the reverse, as benches/crossings.toml defines them.
Rows with mismatch samples run two samples here, so their sigma is only a sign that the bench works.

Run on 2026-12-26 with `signoff sim benches/crossings.toml slice_decide latch_offset delay_taps bias_op margin_in_place --corner ss_cold_high,ff_hot_low,ss_hot_low,ff_cold_high,ff_hot_passives_wcs,ss_cold_passives_bcs --samples 2 --out build/crossings`.

| Row | Limit | ss_cold_high | ff_hot_low | ss_hot_low | ff_cold_high | ff_hot_passives_wcs | ss_cold_passives_bcs |
|---|---|---|---|---|---|---|---|
| decide_margin | at least 0.8, at most 1.25 | 0.9609 | 0.9609 | 0.9609 | 0.9375 | 0.9375 | 0.9609 |
| decide_offset | at least -6.7, at most 6.7 | 0.7928 nA | 1.001 nA | -0.6902 nA | 1.102 nA | 1.083 nA | 0.7153 nA |
| decide_errors | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| latch_offset_sigma_tt | no limit | 0.5481 nA | 1.3 nA | 0.814 nA | 0.6581 nA | 1.446 nA | 0.5353 nA |
| pair_difference_sigma_tt | no limit | 270.8 nA | 170.5 nA | 153.1 nA | 296.4 nA | 196.2 nA | 233.5 nA |
| delay_last_tap | at most 200 | 71.98 ns | 78.03 ns | 86.53 ns | 59.25 ns | 95.68 ns | 67.84 ns |
| delay_last_tap_vdda_high (vddd=1.08) | at most 200 | 71.94 ns | 78.03 ns | 86.53 ns | 59.55 ns | 95.77 ns | 67.84 ns |
| delay_last_tap_vddd_high (vddd=1.32) | at most 200 | 71.98 ns | 77.85 ns | 86.31 ns | 59.25 ns | 95.68 ns | 67.66 ns |
| delay_insertion | at least 1 | 4.743 ns | 4.552 ns | 5.801 ns | 3.362 ns | 5.117 ns | 5.003 ns |
| bias_static | at most 4 | 3.418 uA | 3.359 uA | 3.138 uA | 3.863 uA | 3.408 uA | 3.365 uA |
| in_place_margin_first | at least 0.8, at most 1.25 | 0.9882 to 0.9884 | 0.9872 to 0.9875 | 1.001 to 1.002 | 0.9674 to 0.9674 | 0.9671 to 0.9676 | 1.014 to 1.014 |
| in_place_margin_last | at least 0.8, at most 1.25 | 0.9508 to 0.9509 | 0.9519 to 0.9521 | 0.9721 to 0.9731 | 0.927 to 0.9271 | 0.9336 to 0.9339 | 0.972 to 0.9721 |

## Other output

None.
