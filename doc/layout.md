# Four-slice core layout

## Design

The four-slice core, core4, is drawn by `layout/core4.py`, a KLayout script that places the kit's sg13_lv_nmos, sg13_lv_pmos, ptap1 and ntap1 cells and wires them. One slice is drawn as a cell and placed four times, stacked. Each slice has an NMOS row and a PMOS row with horizontal Metal2 tracks between them, and the nets that the four slices share (VSSA, VDDA, VBC, VBM, MP and MN) run as vertical Metal3 lines over the full height of the core. The pins are labelled on Metal3 in the top cell, in the schematic's port order.

![core4 layout](core4_layout.png)

## Matching

Each row is drawn from its outer end to the axis of the slice and then mirrored, with the nets of the two sides swapped (DP with DN, OA with OB, MP with MN, Q with QB). DP and DN, and OA and OB, therefore see the same devices and the same wiring. The two nets of each pair run between supply tracks with an empty track between them, and the net nearer the devices alternates from one channel to the next. VBC and VBM, which all sixteen slices share, also run between supply tracks in every channel, so that no switching net lies beside them.

| Devices | Arrangement |
|---|---|
| CGU pair XM1, XM2 | one two-finger device DP, S, DN on the axis, mirrored about the shared source, with a dummy at each end |
| latch input pair XNIA, XNIB | two fingers each, interleaved A B A B |
| cross-coupled pairs XNXA, XNXB and XPXA, XPXB | two fingers each, interleaved A B A B |
| precharge pair XPDP, XPDN | two fingers each, interleaved A B A B |
| ground switch XSW, PMOS of the flag inverter | drawn as two halves, one on each side of the axis |
| tail XPT | one two-finger device on the axis |
| tail enable pair XPEA, XPEB | one device a side, each on the side where the trunk of its gate net runs |
| NMOS of the flag inverter | at minimum width, so a dummy takes its mirrored place at the other end of the NMOS row |

The dummies sit on diffusion of their own with gate, source, drain and body on VSSA, so LVS drops them as shorted devices. The pairs are interleaved A B A B rather than A B B A, because with the mirrored rows A B B A could not give both sides of a pair equal routing.

## Substrate and well ties

Each half of an NMOS row has three ptap1 ties, so no part of an N+ area lies more than 11.5 um from a substrate tie, against 20 um in LU.b (measured with the reach of `layout/kit_rules.py` set to 11 and 11.5 um on the built core). Each PMOS row has one n-well with four ntap1 ties, each 1 um square as NBL.a needs. The wires on Metal2 and Metal3 are 0.2 um wide, below the wide-metal limits, and the only wider metal is the Metal1 of the kit's tap and device cells, beside which `layout/kit_rules.py` finds no space under those limits.

## Sign-off figures

These figures come from `signoff run signoff/core4.toml` on 2026-12-27, on the extracted core (capacitance only).

| Figure | Value |
|---|---|
| DRC, kit deck | no violation |
| LVS | 160 devices and 18 ports match |
| area | 5,133.6 um2 (45.6 by 112.5 um) |
| wiring capacitance | 1,210.0 fF in 722 capacitors |
| `core4_decisions`, wrong or unresolved decisions | 0 at tt, ss_cold and ff_hot |
| LU.b violations (`layout/kit_rules.py`) | 0 |
| wide-metal spacing violations (`layout/kit_rules.py`) | 0 |

The wiring capacitance of the main nets of each slice, read from the extracted netlist of the same run, is the same in all four slices.

| Net | Wiring capacitance |
|---|---|
| DP, DN | 19.39 fF, 19.42 fF, of which 2.20 fF between them |
| OA, OB | 48.05 fF, 48.27 fF, of which 8.44 fF between them |
| S | 12.31 fF |
| VBC, VBM (shared) | 38.44 fF, 50.12 fF, of which 0.18 fF between VBM and the flag net VB of each slice |
| MP, MN (shared) | 15.94 fF each |

The gates of the tail enable pair put DP and DN into the channel below the PMOS row, which adds about 3 fF of wiring to each. Each device of the pair sits on the side where the trunk of its gate net runs, which keeps that track short (20.34 fF on DP with the devices the other way round). The benches that screen a slice alone (`slice_screen`, `slice_decide`) and the latch bench load DP and DN with 17 fF each to ground, about the extracted figure without the coupling between them.

## Simulation cost

The extracted core adds 1,210 fF of wiring in 722 capacitors to every simulation that holds it. `signoff sim signoff/mooring_id.toml core_flips --corner tt --samples 2` took 109.9 and 108.6 CPU seconds a run on the schematic core and 135.6 and 133.8 s on the extracted core, about 24 % more. The first 14 us of the whole-circuit deck `top` at tt, without mismatch, took 351.6 CPU seconds on the schematic core and 367.2 s on the extracted one, about 4 % more, since the four cores are a small part of the circuit. Both comparisons were run on an earlier layout, before VBC and VBM were shielded and the latch tail was changed, with about 1,248 fF of wiring. In the sign-off run that the README names, with `top` and `core_flips` at reltol 1e-3, a `core_flips` run took 64 to 101 CPU seconds and a whole-circuit `top` run 1,672 to 1,865 s. Earlier sign-off runs took their figures at reltol 1e-4 on other days of the same shared machine, whose speed varied, so only the paired runs above compare the two netlists. The sign-off run's figures for every bench are in the README.

## Rules measured by the project

The specification asks for two of the kit's rules to be measured by a script of the project's own. `layout/kit_rules.py` flattens the core and measures LU.b (every part of an N+ area outside an n-well within 20 um of a substrate tie) and the spacing beside wide metal (0.22 um on Metal1 beside a line wider than 0.3 um, 0.24 um on Metal2 to Metal5 beside a line wider than 0.39 um, each over a parallel run above 1 um, 0.6 um where width and run pass 10 um, and 5 um on TopMetal2 beside a line wider than 5 um over a run above 50 um). It prints `lu_b_violations = N` and `wide_metal_spacing_violations = N` and one line for each violation, and exits with 1 when it finds any and with 2 when the file or cell cannot be read. `make layout-rules` runs it on the built core as part of `make test`.

The script measures from every point of an N+ area, with the 20 um reach drawn as a 128-sided polygon inside the circle, so an area up to 8 nm short of 20 um can be reported. The wide part of a line is found by sizing down and back up by half the width limit, which is exact on Manhattan shapes. Spacing is measured with shielding off, so two wide lines are measured against each other, and the run is taken one straight edge at a time.

`signoff` benches must simulate the netlist, so the script is not a row of the sign-off configuration. The planted fault `layout_one_sided_ties` in signoff/core4.toml draws the mirrored half of every row without its ties, rebuilds the core and must make `make layout-rules` report an N+ area beyond 20 um of a tie.

## Use

| Command | What it does |
|---|---|
| `make layout` | writes build/gds/core4.gds |
| `make layout-rules` | measures LU.b and the wide-metal spacing on build/gds/core4.gds |
| `make picture` | writes doc/core4_layout.png from the built core |
| `signoff run signoff/core4.toml` | DRC, LVS, extraction, `core4_decisions` at every corner and the planted layout fault |
