# mooring-id

mooring-id is a hard macro that gives a processor die a 16-bit identity from the drain-current mismatch of sixteen minimum-area NMOS pairs, with no fuses or non-volatile memory. It is built on IHP SG13G2 sg13_lv devices for a 1.08 to 1.32 V supply from -40 to 125 C. At every power-up a controller screens each bit 24 times, at zero margin and with an injected margin on either side, masks any bit whose decisions disagree, shifts out ID and MASK, and then raises ID_VALID.

Each bit slice holds a current generation unit (a minimum-area NMOS pair with a triggered ground switch), a switched margin-injection pair and a double-tail dynamic latch whose devices have about 25 times the pair's gate area, so the bit follows local variation in the pair rather than in the latch. The technique follows the current-mismatch ID generation circuit described in "Evaluation of Uniqueness of Output from Current Mismatch ID Generation Circuit for Sensor Network Services" (Matsunaga et al.), section 2.

```
 IREF TRIM[2:0]        CLK RST_N EN
   |    |                 |    |   |
 +-v----v---+  VBC VBM   +v----v---v------------------+
 |  bias    |----------->|        controller (SV)     |--> ID[15:0] MASK[15:0]
 |          |  VBN VBP   |                            |--> SDO  ID_VALID
 +----^-----+---+        +--+--------+--------^-------+
      |BIAS_EN TRIMQ    DECIDE    MP MN    Q[15:0] V[15:0]
      |  (level shifted into VDDA)   |        |
      |   +-----------+  CK[15:0]  +-v--------+---------------------+
      +---| delay line|----------->| 4 x core4 = 16 slices           |
          | 16 starved|            | slice: CGU + margin pair + latch|
          +-----------+            +---------------------------------+
```

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDDA, VSSA | supply | analog | 1.08 to 1.32 V |
| VDDD, VSSD | supply | digital | 1.08 to 1.32 V, controller and level-shifter inputs |
| IREF | current input | VDDA | 2 uA sunk into the macro; without it every bit is masked and the slice clocks stay low |
| CLK | input | VDDD | 1 MHz |
| RST_N | input | VDDD | asynchronous reset, low at power-up |
| EN | input | VDDD | the screen starts when EN is high after reset |
| TRIM[2:0] | input | VDDD | margin code, default 3, registered as the screen starts |
| ID[15:0], MASK[15:0] | output | VDDD | final when ID_VALID is high, masked bits read 0 in ID |
| SDO | output | VDDD | ID[0] to ID[15], then MASK[0] to MASK[15], one bit a cycle |
| ID_VALID | output | VDDD | high 63 cycles after the trigger |

## Results

All figures below come from one whole `.ci/run` on a fresh clone of the project on 2026-12-26, which ran `signoff run` on signoff/mooring_id.toml and signoff/split_supplies.toml side by side (through `make test`). Both simulated the schematic, with no layout extracted. That run took 6,241 s on 8 cores, of which about the first 20 minutes shared the machine with other simulations, and 43,703 ngspice CPU seconds, which is within CI's 120-minute limit but well past the 30-minute budget, as the design failure notes and `signoff/pending` record. In `slice_screen` and `core_flips` the bias block's outputs are held at the operating point of each draw. Rows that the run could not judge stand in `signoff/pending` with their reasons.

| Row | Limit | Result | Where |
|---|---|---|---|
| ID valid after trigger, typical | at most 150 cycles | 63 cycles | tt, 2 samples |
| ID valid after trigger, every corner | at most 150 cycles | 63 cycles in the 4 runs at tt and ff_hot, both ss_cold runs stopped in ngspice | tt, ss_cold, ff_hot, 2 samples each |
| ID valid, VDDA 1.32 V and VDDD 1.08 V | at most 150 cycles | 63 cycles | ff_hot, 2 samples |
| ID valid, VDDA 1.08 V and VDDD 1.32 V | at most 150 cycles | 63 cycles in sample 1, sample 2 stopped in ngspice | ss_cold, 2 samples |
| screen power | at most 20 uW | 9.05 to 10.64 uW | tt, 2 samples |
| ones fraction | 0.40 to 0.60 | 0.555 | tt, 256 samples |
| masked fraction | at most 0.25 | 0.203 | tt, 256 samples |
| core flips | 0 bits | 0 in every run | tt, ss_cold, ff_hot, 32 samples each |
| bits unmasked at typical and at the corner | mean at least 0.5 | 0.80 at tt, 0.80 at ss_cold, 0.73 at ff_hot | tt, ss_cold, ff_hot, 32 samples each |
| effective margin ratio | 0.8 to 1.25 | 0.914 to 0.984 | every corner |
| zero-margin flip point | within 6.7 nA | -0.84 to 1.08 nA | every corner |
| effective margin in place, slot 0 | 0.8 to 1.25 | 0.966 to 1.016 | every corner, each margin |
| effective margin in place, slot 15 | 0.8 to 1.25 | 0.928 to 0.979 | every corner, each margin |
| spread of the margin reference (sigma over mean) | at most 0.25 | 0.181, 0.226 and 0.140 | tt, ss_cold, ff_hot, 32 samples each |
| last tap delay | at most 200 ns | 72.0 to 89.3 ns | every corner and both split supplies |
| last tap delay under mismatch | at most 200 ns | 55.5 to 152.2 ns | tt, ss_cold, ff_hot, 32 samples each |
| first tap delay | at least 1 ns | 4.53 to 5.44 ns | every corner |
| bias static current | at most 4 uA | 3.36 to 3.43 uA | every corner |
| latch offset sigma over pair difference sigma (goal) | at most 0.05 | 0.011, 0.009 and 0.015 | tt, ss_cold, ff_hot, 32 samples each |

The same run printed a VBM droop of 2.3, 1.8 and 3.0 mV during one decision of all sixteen slices at tt, ss_cold and ff_hot, and a latch offset sigma of 2.45, 2.31 and 3.01 nA against a pair difference sigma of 224, 247 and 206 nA. The planted fault `margin_drain_switch` failed `decide_margin`, as it should. One die's ID follows it across corners: sample 1 reads ID 54709 with MASK 8194 at tt, at ff_hot and with VDDA at 1.32 V, and ID 54711 with MASK 8192 with VDDA at 1.08 V and VDDD at 1.32 V, where bit 1, masked elsewhere, reads 1.

Outside CI, `make top-faults` runs the whole circuit at tt through an abort and restart and through a screen with IREF open, two samples each, on the schematic. Its last run, recorded in doc/top_faults.md, kept every slice clock low after the abort, drew 76 nA idle, restarted to the undisturbed ID and MASK in 63 cycles, and masked all 16 bits with IREF open, where the macro drew 81 to 82 uW during the screen.

## Sign-off

The project's sign-off is the `signoff` command, which must be installed on the machine (it is part of the `chip` machine image). `make test` runs `signoff run` whole on each configuration in `signoff/`, side by side. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which lists every row not met yet and every part not built yet, with its reason.

## Use

| Command | What it does |
|---|---|
| `make` | builds the controller for d_cosim and runs the whole circuit on transistors at typical for two mismatch samples, then prints one die's ID and MASK |
| `make test` | runs the unit tests, the controller smoke bench and `signoff run` on each configuration |
| `make generated` | writes again the decks and includes that scripts in `benches/` generate |
| `make crossings` | runs each block's shortest bench at the crossings of process, supply and temperature, with the passives against the devices and at the two equal-supply ends, outside CI, and writes the results into doc/crossings.md |
| `make equal-supplies` | runs the whole circuit at ss_cold with both supplies at 1.08 V and at ff_hot with both at 1.32 V, two samples each, outside CI, and writes the results into doc/equal_supplies.md |
| `make top-faults` | runs the whole circuit at tt through an abort and restart beside the undisturbed screen, two samples each, outside CI, and writes the results into doc/top_faults.md |

The tools are ngspice 45 with the IHP SG13G2 kit in `$PDK_ROOT`, Icarus Verilog, Python 3 with NumPy and pytest, and `signoff`. `.ci/run` installs the Python packages into a virtual environment under build/venv, calls `make test`, and prints the ngspice CPU time of each bench and the wall time of the whole run.

## Files

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block |
| rtl/ | the controller in SystemVerilog |
| benches/ | ngspice decks, the script that runs the screening benches with the bias block held at its operating point, and the scripts that write the regular decks |
| readout/ | the bit-readout measurement that the benches' post scripts use |
| signoff/ | the sign-off configurations, the locked limits and the open items |
| tests/ | unit tests of the measurement, the controller smoke bench, and their inputs in tests/cases/ |
| doc/ | the design review table, block notes and the notes on design failures |
