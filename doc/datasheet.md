# mooring-id datasheet

## Design

mooring-id reads a 16-bit identity from sixteen bit slices. Each slice integrates the drain currents of a minimum-area NMOS pair (the current generation unit, CGU) on two precharged nodes, DP and DN, and a double-tail latch decides which node fell first. The latch's second stage takes only a small tail current until it resolves, and none before one of the two nodes has fallen a PMOS threshold below VDDA, so the energy of a decision depends little on how slowly a weak pair discharges the nodes. The pair devices sit in weak inversion at about 1.4 times IREF/16 from a 16-finger replica fed by IREF, so a die's bit follows the local mismatch of its pair. A margin current can be added on either side of the pair, and the controller uses it to find the bits that decide too close to balance. TRIM sets it to (TRIM + 1) x IREF/320 in the bias block's replica. A slice's margin device sits at a higher drain voltage and carries about 1.5 times that at tt, and more at the low codes at ff_hot, as the bias block notes give.

The macro has two supply domains. The controller and every pin except IREF are on VDDD. DECIDE, BIAS_EN, MP, MN and TRIMQ enter the analog domain through level shifters, and the slice outputs Q and V are read by the controller through buffers on VDDD. Either supply may lie anywhere from 1.08 V to 1.32 V, independently of the other.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDDA, VSSA | supply | analog | 1.08 to 1.32 V |
| VDDD, VSSD | supply | digital | 1.08 to 1.32 V |
| IREF | current input | VDDA | 2 uA sunk into the macro, the gate and drain of the CGU replica |
| CLK | input | VDDD | 1 MHz |
| RST_N | input | VDDD | asynchronous reset, low at power-up |
| EN | input | VDDD | enable |
| TRIM[2:0] | input | VDDD | margin code, default 3 |
| ID[15:0] | output | VDDD | identity, masked bits read 0 |
| MASK[15:0] | output | VDDD | 1 for a bit that failed the screen |
| SDO | output | VDDD | serial ID then MASK |
| ID_VALID | output | VDDD | ID, MASK and the stream are final |

## Start-up sequence

The trigger is the first rising CLK edge that finds EN high with RST_N released. Edges are counted from it.

| Edge | Event |
|---|---|
| 0 | trigger, EN enters a two-stage synchroniser |
| 2 | BIAS_EN rises, TRIM is registered as TRIMQ and held until the next trigger |
| 2 to 6 | bias settles, DECIDE held low |
| 6 to 13 | eight decisions at zero margin, the first gives the reference bit |
| 13.5 | MP rises on a falling edge, before the first plus-margin decision |
| 14 to 21 | eight decisions with the plus margin |
| 21.5 | MP falls and MN rises |
| 22 to 29 | eight decisions with the minus margin |
| 29.5 | MN falls after the last decision |
| 30 to 61 | SDO carries ID[0] to ID[15], then MASK[0] to MASK[15], one bit a cycle, each launched on a rising edge |
| 31 | BIAS_EN falls, a full cycle after the last DECIDE fall |
| 63 | ID_VALID rises |

Each decision lasts one CLK high phase. The delay line staggers the sixteen slice clocks by about 5 ns a tap, so the slices do not draw their current at once. The controller samples Q and V on the falling CLK edge that ends a decision, and samples V again on the next rising edge, when every slice is in precharge. A bit is masked when any of its 24 decisions differs from the reference, when V is low at a falling edge (the latch did not resolve), or when V is high at the following rising edge (the slice did not precharge). At ss_cold a slice whose two pair devices each carry less than about 41 nA leaves its latch unresolved through the high phase (schematic slice, as the design failure notes give), and its bit is then masked at that corner. A missing IREF therefore gives a full mask rather than a false identity. The bias block also checks that a current flows into IREF, and until it does it holds the bias legs off and DECIDE low in the analog domain, so every slice clock stays low and the macro draws almost nothing during such a screen.

EN low at any time returns the controller to idle, lowers ID_VALID and holds DECIDE low, and BIAS_EN falls a cycle after the last decision edge has left the delay line. RST_N low clears every output.

## Behavioural model

A SystemVerilog model of the macro, model/mooring_id_model.sv, runs the controller around sixteen real-number slices, each deciding Q = (dI + s Im - Ioff + n > 0) with parameters extracted from slice simulations. Beside each of 256 transistor screens at typical the model gave the same bit on every instance that the transistors left unmasked. Over 128 model dies drawn from typical slice parameters and the kit's mismatch coefficients, the mean Hamming distance between two IDs is 7.69 bits, with a sigma of 2.03 bits. These figures come from the sign-off run of commit 0c7132b on 2026-12-27, with the transistor slice on its schematic, and doc/model.md gives the model and its extraction.

![Hamming distance between the IDs of 128 model dies](hamming.png)

## Power and area

The screen power is the VDDA power, IREF included, averaged while BIAS_EN is high (edges 2 to 31). Its figure is given in the results table of the README with the run that measured it. The drawn four-slice core occupies 5,133.6 um2 (45.6 by 112.5 um), as `signoff run signoff/core4.toml` measured it on the layout. The other blocks are not drawn yet, so the area of the whole macro is not known.
