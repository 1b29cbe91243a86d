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

The table below comes from the last whole `.ci/run` on a fresh clone, of commit 0c7132b on 2026-12-27, which ran `signoff run` on signoff/core4.toml, signoff/mooring_id.toml and signoff/start_up.toml side by side (through `make test`). signoff/core4.toml and signoff/start_up.toml signed off, and signoff/mooring_id.toml ended open, with every failure on `signoff/pending`. The run took 6,331 s on 8 cores and 49,480 ngspice CPU seconds. An earlier run that day, on the commit before the model's draws were written once as packages, gave the same figures in 6,182 s and 48,357 CPU seconds. That is within CI's 120-minute limit but over the project's 90 minutes and far past the 30-minute aim, as `signoff/pending` records.

The column "Netlist" says what each row simulated. "Extracted core" means the drawn four-slice core, extracted with capacitance only, with every other block on its schematic. The slice benches (`slice_screen`, `slice_decide`, `model_params`) screen one slice on its schematic with the extracted DP and DN wiring added as a load, and the bias block's benches run schematics only. In `slice_screen`, `core_flips` and `model_params` the bias block's outputs are held at the operating point of each draw, behind the block's own output resistance. The model rows come from the SystemVerilog slice model, whose parameters each bench extracts from its own schematic slice.

| Row | Limit | Result | Where | Netlist |
|---|---|---|---|---|
| ID valid after trigger, typical | at most 150 cycles | 63 cycles | tt, 2 samples | extracted core |
| ID valid after trigger, every corner | at most 150 cycles | 63 cycles in all 6 runs | tt, ss_cold, ff_hot, 2 samples each | extracted core |
| screen power, VDDA with IREF, averaged while BIAS_EN is high (edges 2 to 31) | at most 20 uW | 15.65 and 19.44 uW | tt, 2 samples | extracted core |
| ones fraction | 0.40 to 0.60 | 0.551 | tt, 256 samples | schematic slice |
| masked fraction | at most 0.25 | 0.211 | tt, 256 samples | schematic slice |
| model bit differs where the transistors leave it unmasked | share at most 0.03 | 0 | tt, 256 samples | schematic slice and model |
| model agreement (goal) | at least 0.97 | 1.000 | tt, 256 samples | schematic slice and model |
| masked share of the compared instances (stretch) | printed | 0.211 | tt, 256 samples | schematic slice |
| mean Hamming distance of 128 model dies (stretch) | 7.5 to 8.5 bits | 7.69 bits, sigma 2.03 | tt | model |
| drift not explained by a threshold difference, over Im (project row) | at most 0.5 in every draw | missed: 0.92 at ss_cold (4 of 32 draws over 0.5), at most 0.45 at ff_hot | ss_cold, ff_hot, 32 samples each | schematic slice |
| sigma of the model's latch offset (project row) | at most 6.7 nA | 1.99 nA | tt, 32 samples | schematic slice |
| core flips | 0 bits | 0 in all 96 runs | tt, ss_cold, ff_hot, 32 samples each | extracted core |
| bits unmasked at typical and at the corner | mean at least 0.5 | 0.81 at tt, 0.81 at ss_cold, 0.76 at ff_hot | tt, ss_cold, ff_hot, 32 samples each | extracted core |
| held screens against the bias block | at most 1 differing bit or mask in 16 draws | none differs | tt, 16 samples | schematic slice |
| effective margin ratio | 0.8 to 1.25 | 0.914 to 1.008 | every corner | schematic slice |
| zero-margin flip point | within 6.7 nA | -1.10 to -0.72 nA | every corner | schematic slice |
| effective margin in place, slot 0 | 0.8 to 1.25 | 0.914 to 1.018 | every corner, each margin | extracted core |
| effective margin in place, slot 15 | 0.8 to 1.25 | 0.863 to 0.971 | every corner, each margin | extracted core |
| spread of the margin reference against IREF (sigma over mean) | at most 0.25 | 0.178, 0.224 and 0.137 | tt, ss_cold, ff_hot, 128 samples each | schematic |
| spread of the margin against the die's CGU current (sigma over mean) | at most 0.25 | 0.089, 0.128 and 0.072 | tt, ss_cold, ff_hot, 128 samples each | schematic |
| last tap delay | at most 200 ns | 72.1 to 89.4 ns, and 75.3 ns at ss_cold with VDDD 1.08 V | every corner | schematic |
| last tap delay under mismatch | at most 200 ns | 52.9 to 154.4 ns | tt, ss_cold, ff_hot, 32 samples each | schematic |
| first tap delay | at least 1 ns | 4.58 to 5.33 ns, and 4.82 ns at ff_hot with VDDD 1.32 V | every corner | schematic |
| bias static current | at most 4 uA | 3.40 to 3.48 uA | every corner | schematic |
| latch offset sigma over pair difference sigma (goal) | at most 0.05 | 0.010, 0.008 and 0.012 | tt, ss_cold, ff_hot, 32 samples each | schematic latch |
| IREF open: bits left unmasked | 0 | 0 (MASK 0xFFFF) | tt, no mismatch | extracted core |
| IREF open: slice clocks high during the screen | 0 | 0 | tt, no mismatch | extracted core |
| IREF open: analog power during the screen | at most 20 uW | 0.134 uW | tt, no mismatch | extracted core |
| abort in the plus phase: slice clocks high afterwards | 0 | 0 | tt, no mismatch | extracted core |
| abort in the plus phase: idle VDDA current | at most 100 nA | 98.5 nA | tt, no mismatch | extracted core |

The same run printed a latch offset sigma of 2.34, 2.30 and 2.63 nA against a pair difference sigma of 242, 273 and 217 nA at tt, ss_cold and ff_hot. The planted faults `margin_drain_switch` (failing `decide_margin`), `layout_one_sided_ties` (failing `make layout-rules`) and `latch_minimum_input` (one minimum-size latch input device a side, failing `model_offset_sigma` at 7.23 nA) were caught. `latch_minimum_fingers`, with both fingers a side at minimum size, read 6.48 nA and was not caught, and it stands in `signoff/pending` as a listed miss. One die's ID follows it across corners: sample 1 reads ID 0x08D2 with MASK 0x2204 at all three corners, and sample 2 reads ID 0x9521 with MASK 0x2244 at tt, MASK 0x2240 at ss_cold, and ID 0x9421 with MASK 0x2344 at ff_hot, where bit 8 is masked as well.

| Bench | Runs | CPU seconds a run | CPU seconds in all |
|---|---|---|---|
| `top` | 6 | 3,483 to 3,918 | 21,961 |
| `core_flips` | 96 | 131 to 199 | 15,460 |
| `slice_screen` | 256 | 13 to 26 | 3,990 |
| `top_abort` | 1 | 1,711 | 1,711 |
| `margin_in_place` | 3 | 363 to 393 | 1,124 |
| `model_params` | 96 | 5 to 17 | 970 |
| `slice_screen_real_bias` | 16 | 48 to 65 | 945 |
| `last_tap` | 96 | 6 to 13 | 745 |
| `top_iref_absent` | 1 | 738 | 738 |
| `latch_offset` | 96 | 4 to 8 | 458 |
| `margin_reference` | 384 | 0 to 1 | 305 |
| `bias_op` | 3 | 75 to 79 | 229 |
| `latch_minimum_fingers` fault, `model_params` | 32 | 4 to 7 | 174 |
| `latch_minimum_input` fault, `model_params` | 32 | 4 to 7 | 167 |
| `slice_decide` | 3 | 48 to 56 | 154 |
| `margin_drain_switch` fault, `slice_decide` | 3 | 42 to 50 | 140 |
| `delay_taps` | 5 | 22 to 36 | 138 |
| `core4_decide` | 3 | 20 to 23 | 64 |
| `model_hd` | 1 | 6 | 6 |

Every row outside the model that this table lists gave the same figures as the run before on the same netlist, on 2026-12-26, which took 4,826 s and 37,785 CPU seconds. The same decks ran 10 to 45 % longer this time (`top` 3,483 to 3,918 s a run against 2,816 to 3,158 s, `core4_decide` 20 to 23 s against 14 to 15 s), and `signoff sim signoff/mooring_id.toml delay_taps --corner tt` took 20.5 s on the otherwise idle machine between the two runs of that day, against 17 to 19 s under load in the run before, so the machine itself ran slower. The model's benches and faults added about 2,400 CPU seconds, of which the parameter runs of `slice_screen` took about 1,100. Two rows are met with little room. The screen power of sample 2 at tt is 0.56 uW under its limit, and the idle current after an abort is 1.5 nA under its limit. What takes slot 15's in-place margin lower on the drawn core than on the schematic has not been traced.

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
