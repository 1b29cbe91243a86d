# Bias block

## Design

The bias block derives every analog bias of the macro from the 2 uA reference sunk into IREF. It has no feedback loop and no self-biased reference, so it starts from IREF alone.

IREF flows into a diode-connected replica of 16 CGU devices (w=0.15u l=0.13u each). The IREF pin is the replica's gate and drain, and the slices take that net as VBC, so each CGU device carries IREF/16 when its drain sits at VBC. The replica sources are tied to VSSA because the slice ground switch drops only a fraction of a millivolt.

The margin bias is a copy of the replica current. A single CGU device at VBC (the master) feeds a PMOS diode of 20 units, so each unit carries IREF/320. The master drain is held within 50 mV of VBC by a cascode, whose gate is made by a CGU device and a diode stacked and fed from VBP. Without the cascode the master would carry about 40% more than a replica device, because a minimum-length device gains current with drain voltage. The unit legs (one always on, one, two and four switched by TRIMQ0 to TRIMQ2) feed VBM, the gate of a diode-connected copy of the slice margin device (w=0.3u l=2u). A leg is turned off by pulling its gates to VDDA.

VBM is the margin replica, 24 fingers of the slice margin device fed by 24 copies of every unit leg, with a 3.75 pF MIM capacitor to VSSA. Each fall and rise of DP and DN couples about 0.5 fC into VBM through every margin device, so the sixteen slices move VBM by about 16 fC in each decision and again at precharge. With a single replica finger at 25 nA and about 0.2 pF on the net, VBM fell by 73 mV while the late slots integrated, and slot 15 decided with a fifth of its margin (benches/margin_in_place.sp at tt, schematic). The replica's 24-fold current lowers the impedance of the net and the capacitor holds the charge, so VBM now moves by about 2 mV. The code current in each finger is unchanged, so the margin of a slice still follows (TRIMQ + 1) x IREF/320. The capacitor (50 um by 50 um) can be drawn in the MIM layers above the core, where it takes no device area.

The starve biases come from an NMOS at VBC that sinks about 250 nA from the VBP diode (PMOS w=1u l=1u). A copy of that diode feeds the VBN diode (NMOS w=1u l=1u).

VBC and VBM carry a 20 fF wire load inside the block, VBN and VBP 10 fF. VBM also carries the 3.75 pF capacitor.

## Ports

| Pin | Direction | Function |
|---|---|---|
| IREF | current input | 2 uA sunk into the macro, drain and gate of the replica diode, taken by the slices as VBC |
| BIAS_EN | input, VDDA level | high enables every leg except the replica |
| TRIMQ0, TRIMQ1, TRIMQ2 | input, VDDA level | margin code, weights 1, 2 and 4 |
| VBM | output | margin device gate bias |
| VBN, VBP | output | delay line starve biases |
| VDDA, VSSA | supply | 1.08 to 1.32 V |

## Operation

With BIAS_EN high the margin current in the replica diode is (TRIMQ + 1) x IREF/320.

| TRIMQ code | Margin current |
|---|---|
| 0 | 6.25 nA |
| 3 (default) | 25 nA |
| 7 | 50 nA |

With BIAS_EN low, VBN is driven to VDDA and VBP to VSSA, so the delay line becomes a plain inverter chain. Every leg except the replica is off and the block draws only leakage from VDDA. VBC stays at its operating value because IREF still flows in the replica, and VBM decays towards VSSA.

## Operating point

The figures below are from the schematic, simulated with benches/bias_op.sp. The bench feeds IREF from a 2 uA source with 10 MOhm in parallel and loads the outputs with 16 CGU pairs (ground switches closed), 32 margin devices and 16 starve devices of each type. The CGU current is taken with the drain at VDDA - 0.375 V (the middle of a decision), at VDDA and at VDDA - 0.75 V. The margin current is taken with the drain at 0.9 V, and the margin ratio at code 3 compares a margin device and a CGU device that both have their drains at VDDA - 0.375 V. The starve devices have their drains at VDDA/2. A settling time is the time from BIAS_EN rising until the load current stays within 1% of its final value.

| Figure (schematic, benches/bias_op.sp) | tt | ss_cold | ff_hot |
|---|---|---|---|
| VBC | 401 mV | 531 mV | 236 mV |
| VBM, code 0 | 156 mV | 277 mV | 28 mV |
| VBM, code 3 | 203 mV | 315 mV | 68 mV |
| VBM, code 7 | 231 mV | 337 mV | 99 mV |
| VBN | 249 mV | 348 mV | 126 mV |
| VBP | 803 mV | 599 mV | 1044 mV |
| CGU current, drain at VDDA - 0.375 V | 179 nA | 146 nA | 224 nA |
| CGU current, drain at VDDA | 217 nA | 182 nA | 264 nA |
| CGU current, drain at VDDA - 0.75 V | 135 nA | 104 nA | 178 nA |
| Margin current, code 0 | 9.7 nA | 8.9 nA | 21.5 nA |
| Margin current, code 3 | 36.8 nA | 33.9 nA | 47.6 nA |
| Margin current, code 7 | 70.9 nA | 65.8 nA | 81.7 nA |
| Margin ratio, code 3 (nominal 0.2) | 0.201 | 0.216 | 0.215 |
| Starve NMOS current | 362 nA | 354 nA | 411 nA |
| Starve PMOS current | 269 nA | 298 nA | 268 nA |
| VDDA current, BIAS_EN high, code 3 | 1.45 uA | 1.47 uA | 1.53 uA |
| IREF | 2.08 uA | 2.05 uA | 2.11 uA |
| Total static current | 3.53 uA | 3.52 uA | 3.64 uA |
| VDDA current, BIAS_EN low | 11 nA | 7.2 nA | 95 nA |
| VBC settling | 5 ns | 7 ns | 5 ns |
| VBM settling, code 3 | 2.45 us | 3.39 us | 1.25 us |
| VBM settling, code 0 | 6.03 us | 5.60 us | 1.74 us |
| VBN settling | 0.16 us | 0.13 us | 0.19 us |
| VBP settling | 0.15 us | 0.12 us | 0.17 us |

The same schematic bench was also run once at ff, 125 C, 1.08 V, at ss, -40 C, 1.32 V, at ss, 125 C, 1.08 V and at ff, -40 C, 1.32 V. Every leg worked there, the margin ratio stayed between 0.191 and 0.227, the total current stayed below 3.8 uA, and VBM settled within 3.3 us at code 3 and within 7.3 us at code 0.

## Limitations

The CGU current in a slice is about 1.4 times IREF/16 at tt, because the replica drain sits at VBC while a slice drain sits near VDDA - 0.375 V. The margin device gains almost the same factor over the same drain voltage, so the margin ratio holds over the corners.

At ff_hot VBM is only 28 mV at code 0, below the drain voltage at which the margin replica is saturated. The margin steps are then compressed (21.5 nA, 47.6 nA and 81.7 nA for codes 0, 3 and 7), while the default code still gives a ratio of 0.215.

The starve NMOS devices carry about 1.4 times the VBN diode current when their drains sit at mid-supply, for the same reason as the CGU devices.

The VBM capacitor slows VBM after BIAS_EN rises, to at most 3.4 us at code 3 and 7.3 us at code 0 over the corners and crossings above. The controller spends four cycles settling the bias and eight on zero-margin decisions before the first decision that injects a margin, so VBM has 12 us. With BIAS_EN low the added copies of the unit legs leak into VBM, so the disabled VDDA current is 11 nA at tt and 95 nA at ff_hot.
