# Bias block

## Design

The bias block derives every analog bias of the macro from the 2 uA reference sunk into IREF. It has no feedback loop and no self-biased reference, so it starts from IREF alone.

IREF flows into a diode-connected replica of 16 CGU devices (w=0.15u l=0.13u each). The IREF pin is the replica's gate and drain, and the slices take that net as VBC, so each CGU device carries IREF/16 when its drain sits at VBC. The replica sources are tied to VSSA because the slice ground switch drops only a fraction of a millivolt.

The margin bias is a copy of the replica current. A single CGU device at VBC (the master) feeds a PMOS diode of 20 units, so each unit carries IREF/320. The master drain is held within 50 mV of VBC by a cascode, whose gate is made by a CGU device and a diode stacked and fed from VBP. Without the cascode the master would carry about 40% more than a replica device, because a minimum-length device gains current with drain voltage. The unit legs (one always on, one, two and four switched by TRIMQ0 to TRIMQ2) feed VBM, the gate of a diode-connected copy of the slice margin device (w=0.3u l=2u). A leg is turned off by pulling its gates to VDDA.

The starve biases come from an NMOS at VBC that sinks about 250 nA from the VBP diode (PMOS w=1u l=1u). A copy of that diode feeds the VBN diode (NMOS w=1u l=1u).

VBC and VBM carry a 20 fF wire load inside the block, VBN and VBP 10 fF.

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
| VBM, code 3 | 203 mV | 315 mV | 67 mV |
| VBM, code 7 | 230 mV | 336 mV | 98 mV |
| VBN | 249 mV | 348 mV | 125 mV |
| VBP | 804 mV | 599 mV | 1044 mV |
| CGU current, drain at VDDA - 0.375 V | 179 nA | 146 nA | 224 nA |
| CGU current, drain at VDDA | 217 nA | 182 nA | 264 nA |
| CGU current, drain at VDDA - 0.75 V | 135 nA | 104 nA | 178 nA |
| Margin current, code 0 | 9.6 nA | 8.7 nA | 21.3 nA |
| Margin current, code 3 | 36.1 nA | 33.4 nA | 46.7 nA |
| Margin current, code 7 | 69.3 nA | 64.6 nA | 79.6 nA |
| Margin ratio, code 3 (nominal 0.2) | 0.197 | 0.213 | 0.211 |
| Starve NMOS current | 361 nA | 354 nA | 409 nA |
| Starve PMOS current | 268 nA | 297 nA | 266 nA |
| VDDA current, BIAS_EN high, code 3 | 0.82 uA | 0.87 uA | 0.86 uA |
| IREF | 2.08 uA | 2.05 uA | 2.11 uA |
| Total static current | 2.90 uA | 2.92 uA | 2.96 uA |
| VDDA current, BIAS_EN low | 3.4 nA | 0.3 nA | 63 nA |
| VBC settling | 5 ns | 6 ns | 5 ns |
| VBM settling, code 3 | 1.15 us | 1.28 us | 0.73 us |
| VBM settling, code 0 | 2.85 us | 2.47 us | 0.96 us |
| VBN settling | 0.16 us | 0.14 us | 0.19 us |
| VBP settling | 0.15 us | 0.12 us | 0.17 us |

The same schematic bench was also run once at ff, 125 C, 1.08 V, at ss, -40 C, 1.32 V, at ss, 125 C, 1.08 V and at ff, -40 C, 1.32 V. Every leg worked there, the margin ratio stayed between 0.187 and 0.223, the total current stayed below 3.2 uA and VBM settled within 3.1 us at code 0.

## Limitations

The CGU current in a slice is about 1.4 times IREF/16 at tt, because the replica drain sits at VBC while a slice drain sits near VDDA - 0.375 V. The margin device gains almost the same factor over the same drain voltage, so the margin ratio holds over the corners.

At ff_hot VBM is only 28 mV at code 0, below the drain voltage at which the margin replica is saturated. The margin steps are then compressed (21 nA, 47 nA and 80 nA for codes 0, 3 and 7), while the default code still gives a ratio of 0.21.

The starve NMOS devices carry about 1.4 times the VBN diode current when their drains sit at mid-supply, for the same reason as the CGU devices.
