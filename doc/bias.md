# Bias block

## Design

The bias block derives every analog bias of the macro from the 2 uA reference sunk into IREF. It has no feedback loop and no self-biased reference, so it starts from IREF alone.

IREF flows into a diode-connected replica of 16 CGU devices (w=0.15u l=0.13u each). The IREF pin is the replica's gate and drain, and the slices take that net as VBC, so each CGU device carries IREF/16 when its drain sits at VBC. The replica sources are tied to VSSA because the slice ground switch drops only a fraction of a millivolt.

The margin bias is a copy of the replica current. The master, a stack of fingers at VBC, feeds a PMOS diode of 20 units, so each unit carries IREF/320. The master has 13 levels of four fingers (w=0.15u l=0.2u each). It carries the current of one replica finger over five times the replica's gate area, so its threshold mismatch against the replica (3.1 mV) is well below the replica's own (7 mV). A single CGU device in its place spread the margin current from die to die with a log sigma near 0.8. The fingers are 0.2 um long because a stack of minimum-length fingers lacks the drain-induced barrier lowering of a single device and drifts from a replica finger by -14% at ss_cold and +21% at ff_hot, while 0.2 um fingers stay within 6%. The master drain is held within 50 mV of VBC by a cascode, whose gate is made by a CGU device and a diode stacked and fed from VBP, so the master sees the replica's drain voltage. The unit legs (one always on, one, two and four switched by TRIMQ0 to TRIMQ2) feed VBM, the gate of a diode-connected copy of the slice margin device (w=0.3u l=2u). A leg is turned off by pulling its gates to VDDA.

VBM is the margin replica, 20 fingers of the slice margin device fed by 20 copies of every unit leg, with a 3.75 pF MIM capacitor to VSSA. Each fall and rise of DP and DN couples about 0.5 fC into VBM through every margin device, so the sixteen slices move VBM by about 16 fC in each decision and again at precharge. With a single replica finger at 25 nA and about 0.2 pF on the net, VBM fell by 73 mV while the late slots integrated, and slot 15 decided with a fifth of its margin (benches/margin_in_place.sp at tt, schematic). The replica's 20-fold current lowers the impedance of the net and the capacitor holds the charge, so VBM now moves by about 2 mV. The code current in each finger is unchanged, so the margin of a slice still steps with TRIMQ + 1, at about 1.5 times the replica's current (see Limitations). The capacitor (50 um by 50 um) can be drawn in the MIM layers above the core, where it takes no device area.

The starve biases come from a stack at VBC that sinks about 250 nA from the VBP diode (PMOS w=1u l=1u). A copy of that diode feeds the VBN diode (NMOS w=1u l=1u). The sink has ten levels of three fingers (w=0.15u l=0.35u each), five times the replica's gate area, so its own mismatch adds little to the starve currents. At 0.35 um the stack sits closer to moderate inversion than the replica, with a gm/I near 15/V at tt against 21/V for 0.2 um fingers, so a shift of VBC from the replica's own mismatch moves the starve currents less.

VBC and VBM carry a 20 fF wire load inside the block, VBN and VBP 10 fF. VBM also carries the 3.75 pF capacitor.

A reference check holds the rest of the block off while no current flows into IREF. Without a reference VBC sits within a few tens of millivolts of VSSA, every starve device of the delay line is off, and the taps drift until slice clocks stick high with their second-stage tails on. The check is sixteen CGU devices (w=0.15u l=0.13u) with their gates at VBC, which pull a check node down against a pull-up that needs no reference, a stack of eight PMOS devices (w=0.15u l=25u) with their gates at VSSA that carries 22 to 27 nA over the corners. While the reference is present the fingers hold the node near VSSA, and a NOR gate of the check node and the inverted BIAS_EN raises the block's internal enable. BIAS_EN therefore holds the enable low by itself, whatever the check node does. While the check fails, a minimum PMOS driven by the internal enable shorts the upper four levels of the stack. The node then stays close to VDDA against the fingers' leakage at ff_hot, and the check passes only once the fingers carry about twice the pull-up current. A minimum NMOS switch under the fingers, driven by BIAS_EN, opens the check's only current path while BIAS_EN is low and lets the pull-up return the check node to VDDA. The check comes last in the netlist, so the devices above it keep their mismatch draws.

The internal enable replaces BIAS_EN at every leg switch of the block and gates the slice clock. DECIDE enters the block at the VDDA level, passes through a NAND gate with the internal enable and an inverter, and leaves as DECIDE_GATED for the first tap of the delay line. Without a reference the delay line is therefore a plain inverter chain whose input is held low, and every slice clock stays low.

## Ports

| Pin | Direction | Function |
|---|---|---|
| IREF | current input | 2 uA sunk into the macro, drain and gate of the replica diode, taken by the slices as VBC |
| BIAS_EN | input, VDDA level | high enables every leg except the replica, once the reference check passes |
| DECIDE | input, VDDA level | slice clock from the controller, through the level shifter |
| TRIMQ0, TRIMQ1, TRIMQ2 | input, VDDA level | margin code, weights 1, 2 and 4 |
| VBM | output | margin device gate bias |
| VBN, VBP | output | delay line starve biases |
| DECIDE_GATED | output | DECIDE while the internal enable is high, otherwise low, to the first tap of the delay line |
| VDDA, VSSA | supply | 1.08 to 1.32 V |

## Operation

With BIAS_EN high and the reference check passed, each finger of the margin replica carries (TRIMQ + 1) x IREF/320. The table gives that current in one finger, and a slice's margin device carries more, as the limitations below describe.

| TRIMQ code | Current in a replica finger |
|---|---|
| 0 | 6.25 nA |
| 3 (default) | 25 nA |
| 7 | 50 nA |

With BIAS_EN low, VBN is driven to VDDA and VBP to VSSA, so the delay line becomes a plain inverter chain. Every leg except the replica is off and the block draws only leakage from VDDA, the reference check included. VBC stays at its operating value because IREF still flows in the replica, and VBM decays towards VSSA.

With BIAS_EN high and no current into IREF, the reference check fails and the block behaves as with BIAS_EN low, except that DECIDE_GATED also stays low. The controller then finds no slice resolved and masks every bit.

## Operating point

The figures below are from the schematic, simulated with benches/bias_op.sp (`signoff sim signoff/mooring_id.toml bias_op --corner tt,ss_cold,ff_hot --samples 0`). The bench feeds IREF from a 2 uA source with 10 MOhm in parallel and loads the outputs with 16 CGU pairs (ground switches closed), 32 margin devices and 16 starve devices of each type. The CGU current is taken with the drain at VDDA - 0.375 V (the middle of a decision), at VDDA and at VDDA - 0.75 V. The margin current is taken with the drain at 0.9 V, and the margin ratio at code 3 compares a margin device and a CGU device that both have their drains at VDDA - 0.375 V. The starve devices have their drains at VDDA/2. A settling time is the time from BIAS_EN rising until the load current stays within 1% of its final value.

| Figure (schematic, benches/bias_op.sp) | tt | ss_cold | ff_hot |
|---|---|---|---|
| VBC | 401 mV | 531 mV | 236 mV |
| VBM, code 0 | 156 mV | 277 mV | 28 mV |
| VBM, code 3 | 204 mV | 314 mV | 67 mV |
| VBM, code 7 | 231 mV | 336 mV | 97 mV |
| VBN | 250 mV | 347 mV | 120 mV |
| VBP | 802 mV | 601 mV | 1051 mV |
| CGU current, drain at VDDA - 0.375 V | 179 nA | 146 nA | 224 nA |
| CGU current, drain at VDDA | 217 nA | 182 nA | 264 nA |
| CGU current, drain at VDDA - 0.75 V | 135 nA | 104 nA | 178 nA |
| Margin current, code 0 | 9.9 nA | 8.7 nA | 21.2 nA |
| Margin current, code 3 | 37.2 nA | 33.2 nA | 46.3 nA |
| Margin current, code 7 | 71.7 nA | 64.4 nA | 79.1 nA |
| Margin ratio, code 3 (nominal 0.2) | 0.203 | 0.212 | 0.209 |
| Starve NMOS current | 368 nA | 339 nA | 371 nA |
| Starve PMOS current | 275 nA | 284 nA | 237 nA |
| VDDA current, BIAS_EN high, code 3 | 1.47 uA | 1.42 uA | 1.42 uA |
| IREF | 2.08 uA | 2.05 uA | 2.11 uA |
| Total static current | 3.55 uA | 3.47 uA | 3.53 uA |
| VDDA current, BIAS_EN low | 11.2 nA | 7.2 nA | 95.0 nA |
| VBC settling | 6 ns | 9 ns | 12 ns |
| VBM settling, code 3 | 2.43 us | 3.46 us | 1.29 us |
| VBM settling, code 0 | 5.98 us | 5.72 us | 1.76 us |
| VBN settling | 0.17 us | 0.14 us | 0.21 us |
| VBP settling | 0.15 us | 0.13 us | 0.19 us |

The table comes from the design with a margin replica of 24 times and twenty single unit diodes. With the replica of 20 times and the unit diodes as one instance, the sign-off run of the held-bias design (`.ci/run` on a fresh clone, schematic) read a code-3 margin current of 36.8, 32.9 and 45.8 nA and a total static current of 3.43, 3.36 and 3.41 uA at tt, ss_cold and ff_hot.

The bench also runs at the crossings of process, supply and temperature and with the passives against the devices, through `make crossings`, whose results stand in the crossings notes. At ff, -40 C, 1.32 V the stacked starve sink carries its most (509 nA in the starve NMOS devices). With a replica of 24 fingers the block drew 4.01 uA there, just over the 4 uA of bias_static, so the replica has 20 fingers, and the block draws 3.86 uA at that crossing.

## Mismatch

The margin current and the starve currents are copied from VBC, so from die to die they follow the mismatch of the master and the sink against the replica, and the replica's own mismatch, which moves VBC for every copy at once. Two rows hold that spread over 32 mismatch samples at every corner. The margin reference is the leg current into the VBM diode at code 3 over IREF, which leaves out each slice's own margin device. benches/last_tap.sp is a lean copy of benches/delay_taps.sp with one DECIDE rising edge, BIAS_EN and TRIMQ held at the VDDA level, and a stop 230 ns after the edge, so a later last tap gives no figure and fails.

The figures below come from `signoff sim signoff/mooring_id.toml bias_op margin_reference last_tap margin_in_place -j 8` on the schematic.

| Row (schematic, 32 samples) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| margin_reference_spread, sigma over mean of the code-3 margin reference (benches/margin_reference.sp) | at most 0.25 | 0.193 | 0.241 | 0.149 |
| delay_last_tap_mismatch, DECIDE rising to CK15 rising in every sample (benches/last_tap.sp) | at most 200 ns | 54 to 129 ns | 57 to 147 ns | 70 to 138 ns |

The replica sets the floor of the margin reference spread. In copies of the block with the kit's mm_ok=0 on every device but one group, the spread at ss_cold over 128 samples is 0.20 with mismatch on the replica alone and 0.08 on the master alone, so a larger master would gain little. The whole block gives 0.224 at ss_cold over 128 samples (`signoff sim signoff/mooring_id.toml margin_reference --corner ss_cold --samples 128`). The 32-sample row at ss_cold is therefore within its own sampling error, about 13%, of the limit, and a change elsewhere in the netlist that reorders the mismatch draws can move it by that much. The replica's mismatch cancels in the ratio of the margin to the CGU current of the same die, which is what sets the masked share.

## Reference check

The check is judged by two benches of its own, run through benches/reference_check.toml. benches/reference_check.sp feeds IREF from an ideal 2 uA source, raises BIAS_EN at 1 us, pulses DECIDE once at 2 us and lowers BIAS_EN at 3 us, then runs again with the source set to zero and nothing else on the pin. benches/reference_trip.sp holds BIAS_EN high and sweeps IREF up from zero and back down, and reads where the internal enable crosses half of VDDA. The settling and release times run from BIAS_EN to the internal enable, each at half of VDDA. The first DECIDE comes 4 us after BIAS_EN rises.

| Figure (schematic, `signoff sim benches/reference_check.toml reference_check reference_trip --corner tt,ss_cold,ff_hot`) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Settling time after BIAS_EN rises | 12.7 ns | 13.7 ns | 11.9 ns |
| Release time after BIAS_EN falls | 0.39 ns | 0.83 ns | 0.40 ns |
| DECIDE to DECIDE_GATED, rising and falling | 0.14 and 0.17 ns | 0.28 and 0.31 ns | 0.09 and 0.11 ns |
| IREF at which the check passes | 47 nA | 43 nA | 41 nA |
| IREF at which the check drops out | 23 nA | 23 nA | 18 nA |
| IREF open, highest internal enable | 1.1 mV | 1.2 mV | 1.6 mV |
| IREF open, lowest check node | 1193 mV | 1076 mV | 1031 mV |
| IREF open, VDDA current of the block | 7.9 nA | 5.2 nA | 111 nA |

Over 32 mismatch samples at each corner (`signoff sim benches/reference_check.toml reference_check reference_trip --corner tt,ss_cold,ff_hot --samples 32 -j 8`, schematic), the check settled within 20.2, 26.5 and 17.0 ns and released within 0.50, 0.97 and 0.54 ns at tt, ss_cold and ff_hot. It passed at no more than 112 nA of IREF at tt and 72 nA at ff_hot. At ss_cold one of the 32 sweeps (sample 22) failed its operating point with IREF at zero, so that corner's trip points are not recorded for this form of the gate. The figures with the inverter alone in place of the NOR gate were 157 nA at most at ss_cold, and a log sigma of 0.34, 0.52 and 0.29 for the passing current at the three corners, so a die five sigma out would pass at 277, 614 and 166 nA, well below the 2 uA reference. With IREF open the internal enable stayed below 2.2 mV and the check node above 816 mV in every sample. The block then drew at most 184 nA at ff_hot, where the fingers' leakage holds the node below VDDA and the gate after it conducts a little. DECIDE_GATED followed DECIDE within 0.31 ns rising and 0.32 ns falling.

With the reference present the check adds only gate load to VBC and draws the pull-up current. `signoff sim signoff/mooring_id.toml bias_op delay_taps --corner tt,ss_cold,ff_hot` on the schematic reads the figures below against the same command on the block without the check. The static current and the disabled current come from the block with its NOR gate, and the other figures of the right-hand column from the same command on the block with an inverter in its place. VBC moves by at most 0.02 mV and VBM at code 3 by at most 0.02 mV. `signoff sim signoff/mooring_id.toml margin_reference --corner tt --samples 8 -j 1` keeps every sample's draw and reads the same spread, 0.1427, with each sample's margin reference lower by about 0.02 %. `signoff sim signoff/mooring_id.toml slice_decide margin_in_place --corner tt -j 1` reads an in-place margin of 0.989 for slot 0 and 0.953 for slot 15 with a VBM droop of 2.32 mV, as the block without the check does.

| Figure (schematic) | Without the check, tt, ss_cold, ff_hot | With the check, tt, ss_cold, ff_hot |
|---|---|---|
| Total static current at code 3, IREF included (bias_static) | 3.433, 3.365, 3.408 uA | 3.464, 3.389, 3.468 uA |
| VDDA current, BIAS_EN low | 8.9, 5.2, 88.4 nA | 13.0, 7.3, 115.1 nA |
| VBC settling | 6, 9, 12 ns | 18, 22, 21 ns |
| VBN settling | 0.17, 0.14, 0.21 us | 0.18, 0.16, 0.22 us |
| DECIDE to CK0 (delay_insertion) | 4.53, 5.36, 4.80 ns | 4.58, 5.33, 4.90 ns |
| DECIDE to CK15 (delay_last_tap) | 72.0, 75.2, 89.3 ns | 72.1, 75.2, 89.3 ns |
| CK15 high phase less DECIDE high phase | 0.41, 1.20, 11.99 ns | 0.37, 1.31, 11.58 ns |

## Limitations

The CGU current in a slice is about 1.4 times IREF/16 at tt, because the replica drain sits at VBC while a slice drain sits near VDDA - 0.375 V. The margin device gains almost the same factor over the same drain voltage, so the margin ratio holds over the corners. A slice's margin device sits at the gate voltage of a replica finger, but with its drain well above VBM, so it carries about 1.5 times the finger's current at tt (37.2 nA at code 3 in the operating point above, against 25 nA), and more at the low codes at ff_hot, where the replica is not saturated (21.2 nA at code 0, against 6.25 nA).

At ff_hot VBM is only 28 mV at code 0, below the drain voltage at which the margin replica is saturated. The margin steps are then compressed (21.5 nA, 47.6 nA and 81.7 nA for codes 0, 3 and 7), while the default code still gives a ratio of 0.215.

The starve NMOS devices carry about 1.4 times the VBN diode current when their drains sit at mid-supply, for the same reason as the CGU devices.

The VBM capacitor slows VBM after BIAS_EN rises, to at most 3.5 us at code 3 and 8.2 us at code 0 over the corners and the crossings. The controller spends four cycles settling the bias and eight on zero-margin decisions before the first decision that injects a margin, so VBM has 12 us. With BIAS_EN low the added copies of the unit legs leak into VBM, so the disabled VDDA current is 13 nA at tt and 115 nA at ff_hot with the reference check.

The stacked master and sink follow a replica finger less closely over the corners than the single devices of the first cut. Against the first cut on the same bench, the code-3 margin current moved by +1.2%, -2.2% and -2.8% at tt, ss_cold and ff_hot, and the starve NMOS current by +1.8%, -4.4% and -9.8%. The last tap of benches/delay_taps.sp moved from 73.2, 72.7 and 80.4 ns to 72.0, 75.2 and 89.2 ns. The gates of both stacks and of the reference check add to the load on IREF, so VBC now settles in 18 to 22 ns.

While VDDA ramps, the pull-up stack charges the check node more slowly than the supply rises, so with an inverter alone the internal enable followed the ramp and then fell through the keeper's loop once VDDA settled. That regeneration inside a long time step stopped a whole-circuit run, as the design failure notes record, and the NOR gate with BIAS_EN now holds the enable low through the ramp. A DECIDE pulse from the controller's undefined outputs during the ramp is stopped by the same gate.

Once the check has passed it holds down to about 20 nA of IREF, and at ff_hot down to 2.5 nA in one of 32 samples, so a reference lost while BIAS_EN is high is found only at the next start.
