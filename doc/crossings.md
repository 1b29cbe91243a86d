# Crossings

This file is written by `make crossings` through benches/crossings.py, from the output of the command below.
Each block's shortest bench runs on the schematic at the crossings of process, supply and temperature, and with
the passives' worst case against the devices' best and the reverse, as benches/crossings.toml defines them.
Rows with mismatch samples run two samples here, so their sigma is only a sign that the bench works.

Run on 2026-12-25 with `signoff sim benches/crossings.toml slice_decide latch_offset delay_taps bias_op margin_in_place --corner ss_cold_high,ff_hot_low,ss_hot_low,ff_cold_high,ff_hot_passives_wcs,ss_cold_passives_bcs --samples 2 --out build/crossings`.

| Row | Limit | ss_cold_high | ff_hot_low | ss_hot_low | ff_cold_high | ff_hot_passives_wcs | ss_cold_passives_bcs |
|---|---|---|---|---|---|---|---|
| decide_margin | at least 0.8, at most 1.25 | 0.9609 | 0.9609 | 0.9609 | 0.9375 | 0.9141 | 0.9609 |
| decide_offset | at least -6.7, at most 6.7 | -0.8031 nA | 1.011 nA | -0.6985 nA | 1.115 nA | 1.096 nA | -0.7222 nA |
| decide_errors | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| latch_offset_sigma_tt | no limit | 0.5481 nA | 1.3 nA | 0.814 nA | 0.6581 nA | 1.446 nA | 0.5353 nA |
| pair_difference_sigma_tt | no limit | 270.8 nA | 170.5 nA | 153.1 nA | 296.4 nA | 196.2 nA | 233.5 nA |
| delay_last_tap | at most 200 | 72.04 ns | 78 ns | 86.62 ns | 59.22 ns | 95.67 ns | 67.76 ns |
| delay_last_tap_vdda_high (vddd=1.08) | at most 200 | 72.04 ns | 78 ns | 86.62 ns | 59.55 ns | 95.78 ns | 67.76 ns |
| delay_last_tap_vddd_high (vddd=1.32) | at most 200 | 72.04 ns | 77.86 ns | 86.44 ns | 59.22 ns | 95.67 ns | 67.68 ns |
| delay_insertion | at least 1 | 4.743 ns | 4.552 ns | 5.8 ns | 3.362 ns | 5.117 ns | 5.003 ns |
| bias_static | at most 4 | 3.529 uA | 3.477 uA | 3.237 uA | 4.009 uA, missed | 3.529 uA | 3.471 uA |
| in_place_margin_first | at least 0.8, at most 1.25 | 0.9833 to 0.985 | 0.9859 to 0.9877 | 1 to 1.002 | 0.9681 to 0.9731 | 0.9658 to 0.966 | 1.012 to 1.012 |
| in_place_margin_last | at least 0.8, at most 1.25 | 0.9484 to 0.9484 | 0.9498 to 0.9506 | 0.9721 to 0.9723 | 0.9267 to 0.9278 | 0.9322 to 0.9325 | 0.9733 to 0.975 |

## Other output

None.
