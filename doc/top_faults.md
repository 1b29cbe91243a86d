# Start-up faults

This file is written by `make top-faults` through benches/top_faults.py, from the runs of the two commands
below. Every run simulates the whole circuit on transistors (schematic) at tt, and the two samples draw the
same mismatch as the two samples of the `top` rows.

Run on 2026-12-26 with `signoff sim benches/top_faults.toml top top_abort --corner tt --samples 2 -j 4 --out build/top_faults` and `signoff sim benches/top_faults.toml top_iref_absent --corner tt --samples 2 -j 2 --out build/top_faults_iref`.

## Abort and restart

`top_abort` drops EN 0.2 us into the high phase of the fourth plus decision and raises it again once the bias
has been off for two cycles. The slice clocks are judged from one clock period after the last DECIDE pulse
until EN rises again. The idle current is the macro's own VDDA current, without the reference, averaged from
one period after BIAS_EN falls until EN rises, and is held to 100 nA. It includes the current of the
10 GOhm shunt that the configuration places on every node, about 0.12 nA for each node held at 1.2 V. The
restart must be valid within 150 cycles of its own trigger and give the ID and MASK of
the undisturbed screen (`top`). The limits are the rows of benches/top_faults.toml, and the ID and MASK are
compared here.

| Sample | Undisturbed ID, MASK | Restart ID, MASK | Equal | Slice clocks high after the abort | Idle current after the abort | Restart valid after |
|---|---|---|---|---|---|---|
| 1 | 0xD5B5, 0x2002 | 0xD5B5, 0x2002 | yes | 0 | 76.251 nA | 63 cycles |
| 2 | 0x43E1, 0x0002 | 0x43E1, 0x0002 | yes | 0 | 76.309 nA | 63 cycles |

## IREF open

`top_iref_absent` runs the screen with nothing on the IREF pin. Every bit must be masked. The analog power
is averaged over the screen, as for the `screen_power` row, and is given for the integrator, with no limit.

| Sample | MASK | Unmasked bits | Analog power during the screen |
|---|---|---|---|
| 1 | 0xFFFF | 0 | 80.8643 uW |
| 2 | 0xFFFF | 0 | 82.291 uW |

ngspice CPU seconds of the two samples: `top` 2,860 and 2,974, `top_abort` 6,094 and 6,150, `top_iref_absent` 822 and 907.

