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

The table below comes from the last whole `.ci/run` on a fresh clone, of commit 723e27b on 2026-12-28, which ran `signoff run` on signoff/core4.toml, signoff/mooring_id.toml and signoff/start_up.toml side by side (through `make test`). signoff/core4.toml and signoff/start_up.toml signed off. signoff/mooring_id.toml failed on the stopped `slice_screen` draw and the `margin_drain_switch` fault described below, which the next commit put on `signoff/pending` with no other change to what the run judges. The run took 4,271 s on 8 cores and 31,054 ngspice CPU seconds, within CI's 120-minute limit and the project's 90 minutes but past the 30-minute aim, as `signoff/pending` records. The whole-circuit screen `top` and `core_flips` integrate at reltol 1e-3, which the design failure notes compare with 1e-4.

The column "Netlist" says what each row simulated. "Extracted core" means the drawn four-slice core, extracted with capacitance only, with every other block on its schematic. The slice benches (`slice_screen`, `slice_decide`, `model_params`) screen one slice on its schematic with the extracted DP and DN wiring added as a load, and the bias block's benches run schematics only. In `slice_screen`, `core_flips` and `model_params` the bias block's outputs are held at the operating point of each draw, behind the block's own output resistance. The model rows come from the SystemVerilog slice model, whose parameters each bench extracts from its own schematic slice.

| Row | Limit | Result | Where | Netlist |
|---|---|---|---|---|
| ID valid after trigger, typical | at most 150 cycles | 63 cycles | tt, 2 samples | extracted core |
| ID valid after trigger, every corner | at most 150 cycles | 63 cycles in all 6 runs | tt, ss_cold, ff_hot, 2 samples each | extracted core |
| screen power, VDDA with IREF, averaged while BIAS_EN is high (edges 2 to 31) | at most 20 uW | 11.52 and 11.94 uW | tt, 2 samples | extracted core |
| VDDA energy of one slice over its screen (project row) | at most 21 pJ, every draw | not judged: 3.49 to 12.72 pJ over 255 draws, sample 88 stopped | tt, 256 samples | schematic slice |
| ones fraction | 0.40 to 0.60 | not judged: 0.549 over 255 draws, sample 88 stopped | tt, 256 samples | schematic slice |
| masked fraction | at most 0.25 | not judged: 0.212 over 255 draws, sample 88 stopped | tt, 256 samples | schematic slice |
| model bit differs where the transistors leave it unmasked | share at most 0.03 | not judged: 0 over 255 draws, sample 88 stopped | tt, 256 samples | schematic slice and model |
| model agreement (goal) | at least 0.97 | not judged: 1.000 over 255 draws, sample 88 stopped | tt, 256 samples | schematic slice and model |
| masked share of the compared instances (stretch) | printed | 0.212 over 255 draws | tt, 256 samples | schematic slice |
| mean Hamming distance of 128 model dies (stretch) | 7.5 to 8.5 bits | 7.69 bits, sigma 2.03 | tt | model |
| drift not explained by a threshold difference, over Im (project row) | at most 0.5 in every draw | missed: 0.92 at ss_cold (4 of 32 draws over 0.5), at most 0.45 at ff_hot | ss_cold, ff_hot, 32 samples each | schematic slice |
| sigma of the model's latch offset (project row) | at most 6.7 nA | 1.86 nA | tt, 32 samples | schematic slice |
| core flips | 0 bits | 0 in all 64 runs | ss_cold, ff_hot, 32 samples each | extracted core |
| bits unmasked at typical and at the corner | mean at least 0.5 | 0.84 at ss_cold, 0.78 at ff_hot | ss_cold, ff_hot, 32 samples each | extracted core |
| held screens against the bias block | at most 1 differing bit or mask in 16 draws | none differs | tt, 16 samples | schematic slice |
| effective margin ratio | 0.8 to 1.25 | 0.914 to 0.961 | every corner | schematic slice |
| zero-margin flip point | within 6.7 nA | -1.10 to -0.72 nA | every corner | schematic slice |
| effective margin in place, slot 0 | 0.8 to 1.25 | 0.922 to 0.982 | every corner, each margin | extracted core |
| effective margin in place, slot 15 | 0.8 to 1.25 | 0.878 to 0.946 | every corner, each margin | extracted core |
| spread of the margin reference against IREF (sigma over mean) | at most 0.25 | 0.178, 0.224 and 0.137 | tt, ss_cold, ff_hot, 128 samples each | schematic |
| spread of the margin against the die's CGU current (sigma over mean) | at most 0.25 | 0.089, 0.128 and 0.072 | tt, ss_cold, ff_hot, 128 samples each | schematic |
| last tap delay | at most 200 ns | 72.1 to 89.3 ns, and 75.3 ns at ss_cold with VDDD 1.08 V | every corner | schematic |
| last tap delay under mismatch | at most 200 ns | 52.9 to 155.1 ns | tt, ss_cold, ff_hot, 32 samples each | schematic |
| first tap delay | at least 1 ns | 4.58 to 5.33 ns, and 4.82 ns at ff_hot with VDDD 1.32 V | every corner | schematic |
| bias static current | at most 4 uA | 3.40 to 3.48 uA | every corner | schematic |
| latch offset sigma over pair difference sigma (goal) | at most 0.05 | 0.010, 0.009 and 0.013 | tt, ss_cold, ff_hot, 32 samples each | schematic latch |
| IREF open: bits left unmasked | 0 | 0 (MASK 0xFFFF) | tt, no mismatch | extracted core |
| IREF open: slice clocks high during the screen | 0 | 0 | tt, no mismatch | extracted core |
| IREF open: analog power during the screen | at most 20 uW | 0.137 uW | tt, no mismatch | extracted core |
| abort in the plus phase: slice clocks high afterwards | 0 | 0 | tt, no mismatch | extracted core |
| abort in the plus phase: idle VDDA current | at most 100 nA | 34.7 nA, with the simulator's node shunts at 1 TOhm | tt, no mismatch | extracted core |

The same run printed a latch offset sigma of 2.49, 2.39 and 2.85 nA against a pair difference sigma of 242, 273 and 217 nA at tt, ss_cold and ff_hot. Sample 88 of `slice_screen` at tt stopped with a time step too small at node vbc, so the rows and the goal that read all 256 draws were not judged, and the table gives the figures of the other 255 draws. `slice_screen` has since taken a 2 ns largest step, and `signoff sim` then completed all 256 draws at tt on CI's seed (3.49 to 12.72 pJ, ones fraction 0.551, masked fraction 0.215, no disagreement with the model) and on `--seed 2`. No whole `.ci/run` has been made of that commit yet. The planted faults `layout_one_sided_ties` (failing `make layout-rules`) and `latch_minimum_input` (one minimum-size latch input device a side, failing `model_offset_sigma` at 8.25 nA) were caught. `latch_minimum_fingers`, with both fingers a side at minimum size, read 5.35 nA, and `margin_drain_switch`, with the margin legs switched in their drain path, read margin ratios of 0.867, 0.867 and 0.820 in `slice_decide`. Neither was caught, and both stand in `signoff/pending` as listed misses. `core_flips` found slices left unresolved in 80 decisions of 4 dies at ss_cold and in 8 decisions of 1 die at ff_hot, whose bits are masked at that corner, as `signoff/pending` records under resolve-weak-pairs. One die's ID follows it across corners. Sample 1 reads ID 0x8233 with MASK 0x6040 at tt, MASK 0x6000 at ss_cold, and ID 0x8211 with MASK 0x6062 at ff_hot, where bits 1 and 5 are masked as well. Sample 2 reads ID 0x30A3 with MASK 0x4008 at tt, 0x4608 at ss_cold and 0x400C at ff_hot.

| Bench | Runs | CPU seconds a run | CPU seconds in all |
|---|---|---|---|
| `top` | 6 | 1,672 to 1,865 | 10,615 |
| `core_flips` | 64 | 64 to 101 | 5,344 |
| `slice_screen` | 256 | 4 to 26 | 4,899 |
| `top_abort` | 1 | 2,194 | 2,194 |
| `last_tap` | 96 | 11 to 18 | 1,256 |
| `margin_in_place` | 3 | 358 to 397 | 1,138 |
| `model_params` | 96 | 6 to 18 | 1,041 |
| `top_iref_absent` | 1 | 1,039 | 1,039 |
| `slice_screen_real_bias` | 16 | 51 to 60 | 886 |
| `latch_offset` | 96 | 4 to 8 | 614 |
| `margin_reference` | 384 | 1 | 375 |
| `bias_op` | 3 | 118 to 120 | 356 |
| `latch_minimum_fingers` fault, `model_params` | 32 | 8 to 9 | 272 |
| `latch_minimum_input` fault, `model_params` | 32 | 7 to 9 | 261 |
| `margin_drain_switch` fault, `slice_decide` | 3 | 70 to 91 | 243 |
| `slice_decide` | 3 | 61 to 84 | 214 |
| `delay_taps` | 5 | 40 to 46 | 211 |
| `core4_decide` | 3 | 28 to 30 | 88 |
| `model_hd` | 1 | 7 | 7 |

`top` and `core_flips` ran at reltol 1e-3 for the first time, and took 1,672 to 1,865 s and 64 to 101 s a run, against 3,483 to 3,918 s and 131 to 199 s at reltol 1e-4 in the sign-off run of 0c7132b on 2026-12-27. The unchanged decks ran slower than on that day (`delay_taps` 40 to 46 s a run against 22 to 36 s, `bias_op` 118 to 120 s against 75 to 79 s), so the machine itself was slower, and the sign-off run of the commit before the change of tolerance did not end within CI's 120 minutes. What takes slot 15's in-place margin lower on the drawn core than on the schematic has not been traced.

Outside CI, `make equal-supplies` runs the whole circuit at the two equal-supply ends and `make top-faults` runs an abort and restart beside the undisturbed screen. doc/crossings.md holds a `make crossings` run of the schematic core before it was drawn, in which every row was met at all eight crossings. doc/equal_supplies.md holds a run made before the reference check's enable became a NOR gate with BIAS_EN, and doc/top_faults.md a run of the earlier restart deck before the check existed. `signoff/pending` lists those three records to renew.

## Sign-off

The project's sign-off is the `signoff` command, which must be installed on the machine (it is part of the `chip` machine image). `make test` runs `signoff run` whole on each configuration in `signoff/`, side by side. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which lists every row not met yet and every part not built yet, with its reason.

`make test` also runs `make layout-rules`, which measures LU.b and the spacing beside wide metal on the built core with the project's own script, as the specification asks. It fails on any violation.

## Model

model/slice_model.sv gives each bit as Q = (dI + s Im - Ioff + n > 0), with dI, the margin currents and Ioff extracted from the same instance's schematic slice and n a seeded normal draw of the noise that .noise estimates. model/mooring_id_model.sv puts sixteen such slices behind a behavioural delay line around the controller. `slice_screen` runs the model of each of its 256 instances beside the transistor screen, `model_params` prints each instance's parameters at every corner with the part of its drift that a threshold difference does not explain, and `model_hd` screens 128 model dies drawn from typical parameters. doc/model.md describes the model and its extraction.

## Layout

The four-slice core is drawn by `layout/core4.py` from the kit's device cells, one slice placed four times, each mirrored about its CGU pair with the two sides' nets swapped and the latch pairs interleaved. `signoff run signoff/core4.toml` finds it clean in DRC, matched in LVS (160 devices), and gives it an area of 5,133.6 um2 (45.6 by 112.5 um) and 1,210.0 fF of wiring. The main configuration simulates this extracted core wherever core4 appears, in `core_flips`, `margin_in_place` and every whole-circuit run, while `slice_screen`, `slice_decide` and the other blocks stay schematic. doc/layout.md describes the layout, its matching and the rule measurements.

## Use

| Command | What it does |
|---|---|
| `make` | builds the controller for d_cosim and runs the whole circuit on transistors at typical for two mismatch samples, then prints one die's ID and MASK |
| `make test` | runs the unit tests, the controller smoke bench, the layout rule measurement and `signoff run` on each configuration |
| `make layout` | draws the four-slice core into build/gds/core4.gds |
| `make layout-rules` | measures LU.b and the spacing beside wide metal on the built core |
| `make picture` | renders the built core into doc/core4_layout.png |
| `make hamming` | runs `model_hd` at typical and copies its histogram of the Hamming distances between model dies into doc/hamming.png |
| `make generated` | writes again the decks and includes that scripts in `benches/` generate |
| `make crossings` | runs each block's shortest bench at the crossings of process, supply and temperature, with the passives against the devices and at the two equal-supply ends, outside CI, and writes the results into doc/crossings.md |
| `make equal-supplies` | runs the whole circuit at ss_cold with both supplies at 1.08 V and at ff_hot with both at 1.32 V, two samples each, outside CI, and writes the results into doc/equal_supplies.md |
| `make top-faults` | runs the whole circuit at tt through an abort and restart beside the undisturbed screen, two samples each, outside CI, and writes the results into doc/top_faults.md |
| `make screen-power-draw` | runs the whole circuit at tt on the two dies of seed 34, outside CI, a case of the screen power on a die with weak pairs |

The tools are ngspice 45 with the IHP SG13G2 kit in `$PDK_ROOT`, Icarus Verilog, KLayout's Python in `$PYTHON_EXE` (by default /opt/eda/bin/python3) for the kit's device cells, Python 3 with NumPy, Matplotlib, pytest and the klayout module, and `signoff`. `.ci/run` installs the Python packages into a virtual environment under build/venv, calls `make test`, and prints the ngspice CPU time of each bench and the wall time of the whole run.

## Files

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block |
| rtl/ | the controller in SystemVerilog |
| model/ | the real-number models of a bit slice and of the whole macro in SystemVerilog |
| benches/ | ngspice decks, the script that runs the screening benches with the bias block held at its operating point, and the scripts that write the regular decks |
| readout/ | the bit-readout measurement that the benches' post scripts use |
| layout/ | the script that draws the four-slice core, and the script that measures LU.b and the spacing beside wide metal on a built layout |
| signoff/ | the sign-off configurations, the locked limits and the open items |
| tests/ | unit tests of the measurement, the controller smoke bench, and their inputs in tests/cases/ |
| doc/ | the design review table, block notes and the notes on design failures |
