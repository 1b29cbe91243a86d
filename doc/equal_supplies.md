# Whole circuit at equal supplies

This file is written by `make equal-supplies` through benches/equal_supplies.py, from the runs of the two
commands below. The locked corners take VDDD at the other end of its range from VDDA, so these runs cover the
two equal-supply ends: ss_cold with both supplies at 1.08 V, the slowest DECIDE path, and ff_hot with both at
1.32 V, the fastest. Every run simulates the whole circuit on transistors (schematic) with the step control of
`top`, and the two samples draw the same mismatch as the two samples of the `top` rows. The screen power is the
average analog supply power while BIAS_EN is high. ID_VALID must rise within 150 cycles of the trigger.

Run on 2026-12-26 with `signoff sim signoff/mooring_id.toml top --corner ss_cold --at vddd=1.08 --samples 2 -j 2 --out build/equal_supplies_low` and `signoff sim signoff/mooring_id.toml top --corner ff_hot --at vddd=1.32 --samples 2 -j 2 --out build/equal_supplies_high`.

| Corner | VDDA (V) | VDDD (V) | Sample | ID, MASK | Valid after | Screen power | ngspice CPU s | Run |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 1.08 | 1.08 | 1 | 0x4C54, 0x2220 | 63 cycles | 6.85 uW | 2,113 | complete |
| ss_cold | 1.08 | 1.08 | 2 | 0x5A4C, 0x0000 | 63 cycles | 7.92 uW | 2,209 | complete |
| ff_hot | 1.32 | 1.32 | 1 | 0x4C54, 0x2022 | 63 cycles | 15.57 uW | 2,037 | complete |
| ff_hot | 1.32 | 1.32 | 2 | 0x524C, 0x0802 | 63 cycles | 17.96 uW | 2,098 | complete |

