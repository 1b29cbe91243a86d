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

The table below comes from the last whole `.ci/run` on a fresh clone before the four-slice core was drawn, on 2026-12-26, which ran `signoff run` on signoff/mooring_id.toml and signoff/start_up.toml side by side (through `make test`). Both simulated the schematic, with no layout extracted. That run took 4,652 s on 8 cores and 33,026 ngspice CPU seconds, which is within CI's 120-minute limit and the project's 90 minutes but well past the 30-minute aim, as the design failure notes and `signoff/pending` record. In `slice_screen` and `core_flips` the bias block's outputs are held at the operating point of each draw, behind the block's own output resistance. Rows that the run could not judge stand in `signoff/pending` with their reasons.

Two whole `.ci/run`s on a fresh clone have since simulated the drawn core, extracted with capacitance only, in `core_flips`, `margin_in_place` and every whole-circuit run, with the other blocks on their schematics. In the first, with the design as it stands, signoff/core4.toml signed off (DRC, LVS, `core4_decisions` at every corner and the planted layout fault), signoff/start_up.toml signed off, and signoff/mooring_id.toml met every row outside `signoff/pending` except `screen_power`, which read 17.00 and 21.39 uW at tt against its 20 uW. `core_flips` found no flip in any sample, and the planted fault `margin_drain_switch` was caught. That run took 5,540 s on 8 cores and 42,269 ngspice CPU seconds, of which the six whole-circuit runs took 20,327 s (3,136 to 3,700 s each) and `core_flips` 14,327 s (121 to 183 s a run). The second run, with the project's own rows queued longest first so that the last minutes keep all cores busy, took 5,118 s and 40,086 CPU seconds. It tried a four times longer latch tail, which met `screen_power` but not the rest, as the design failure notes record, and the tail is back at its first length. The screen power on the drawn core is therefore not met, and the table below is not yet the drawn design's.

| Row | Limit | Result | Where |
|---|---|---|---|
| ID valid after trigger, typical | at most 150 cycles | 63 cycles | tt, 2 samples |
| ID valid after trigger, every corner | at most 150 cycles | 63 cycles in all 6 runs | tt, ss_cold, ff_hot, 2 samples each |
| screen power | at most 20 uW | 9.08 and 12.10 uW | tt, 2 samples |
| ones fraction | 0.40 to 0.60 | 0.555 | tt, 256 samples |
| masked fraction | at most 0.25 | 0.203 | tt, 256 samples |
| core flips | 0 bits | 0 in the 94 runs that completed, 2 runs at ss_cold stopped in ngspice (see below) | tt, ss_cold, ff_hot, 32 samples each |
| bits unmasked at typical and at the corner | mean at least 0.5 | 0.80 at tt, 0.79 at ss_cold (30 runs), 0.73 at ff_hot | tt, ss_cold, ff_hot, 32 samples each |
| held screens against the bias block | at most 1 differing bit or mask in 16 draws | none differs | tt, 16 samples |
| effective margin ratio | 0.8 to 1.25 | 0.914 to 1.008 | every corner |
| zero-margin flip point | within 6.7 nA | -0.84 to 1.08 nA | every corner |
| effective margin in place, slot 0 | 0.8 to 1.25 | 0.966 to 1.016 | every corner, each margin |
| effective margin in place, slot 15 | 0.8 to 1.25 | 0.927 to 0.979 | every corner, each margin |
| spread of the margin reference against IREF (sigma over mean) | at most 0.25 | 0.173, 0.218 and 0.133 | tt, ss_cold, ff_hot, 128 samples each |
| spread of the margin against the die's CGU current (sigma over mean) | at most 0.25 | 0.095, 0.138 and 0.071 | tt, ss_cold, ff_hot, 128 samples each |
| last tap delay | at most 200 ns | 72.1 to 89.3 ns, and 75.3 ns at ss_cold with VDDD 1.08 V | every corner |
| last tap delay under mismatch | at most 200 ns | 52.6 to 160.5 ns | tt, ss_cold, ff_hot, 32 samples each |
| first tap delay | at least 1 ns | 4.58 to 5.33 ns, and 4.82 ns at ff_hot with VDDD 1.32 V | every corner |
| bias static current | at most 4 uA | 3.39 to 3.47 uA | every corner |
| latch offset sigma over pair difference sigma (goal) | at most 0.05 | 0.011, 0.009 and 0.015 | tt, ss_cold, ff_hot, 32 samples each |
| IREF open: bits left unmasked | 0 | 0 (MASK 0xFFFF) | tt, no mismatch |
| IREF open: slice clocks high during the screen | 0 | 0 | tt, no mismatch |
| IREF open: analog power during the screen | at most 20 uW | 0.116 uW | tt, no mismatch |
| abort in the plus phase: slice clocks high afterwards | 0 | 0 | tt, no mismatch |
| abort in the plus phase: idle VDDA current | at most 100 nA | 86.0 nA | tt, no mismatch |

The same run printed a latch offset sigma of 2.45, 2.31 and 3.01 nA against a pair difference sigma of 224, 247 and 206 nA at tt, ss_cold and ff_hot. The planted fault `margin_drain_switch` failed `decide_margin`, as it should. One die's ID follows it across corners: sample 1 reads ID 0x0A9B with MASK 0x2404 at tt and ff_hot and MASK 0x0400 at ss_cold, and sample 2 reads ID 0x6047 with MASK 0x0C80 at tt and ss_cold and MASK 0x1C80 at ff_hot. The reference check added to the bias block comes ahead of the four cores in the netlist, so these samples draw other dies than the samples of earlier runs.

In that run `core_flips` stopped at ss_cold samples 13 and 24 with a time step too small at node `vbc`, so `core_flips` and `core_unmasked` failed it. The held VBC had just gained the bias block's output resistance, and the undamped trapezoidal rule rang on that fast node. The bench now takes the damped rule (`xmu` 0.4). With it, `signoff sim signoff/mooring_id.toml core_flips --samples 32 -j 6` ran all 96 runs of the rows through with no flip and unmasked shares of 0.80, 0.80 and 0.73 at tt, ss_cold and ff_hot, in 8,907 CPU seconds (71 to 120 s a run, schematic). Nothing else that CI executes has changed since the sign-off run, but the whole `.ci/run` has not been repeated with that change.

Outside CI, `make equal-supplies` runs the whole circuit at the two equal-supply ends and `make top-faults` runs an abort and restart beside the undisturbed screen. doc/crossings.md holds a `make crossings` run of the final netlist, in which every row was met at all eight crossings. doc/equal_supplies.md holds a run made before the reference check's enable became a NOR gate with BIAS_EN, and doc/top_faults.md a run of the earlier restart deck before the check existed. `signoff/pending` lists those two records to renew.

## Sign-off

The project's sign-off is the `signoff` command, which must be installed on the machine (it is part of the `chip` machine image). `make test` runs `signoff run` whole on each configuration in `signoff/`, side by side. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which lists every row not met yet and every part not built yet, with its reason.

`make test` also runs `make layout-rules`, which measures LU.b and the spacing beside wide metal on the built core with the project's own script, as the specification asks. It fails on any violation.

## Layout

The four-slice core is drawn by `layout/core4.py` from the kit's device cells, one slice placed four times, each mirrored about its CGU pair with the two sides' nets swapped and the latch pairs interleaved. `signoff run signoff/core4.toml` finds it clean in DRC, matched in LVS (160 devices), and gives it an area of 5,056.9 um2 (45.6 by 110.8 um) and 1,331.9 fF of wiring. The main configuration simulates this extracted core wherever core4 appears, in `core_flips`, `margin_in_place` and every whole-circuit run, while `slice_screen`, `slice_decide` and the other blocks stay schematic. doc/layout.md describes the layout, its matching and the rule measurements.

## Use

| Command | What it does |
|---|---|
| `make` | builds the controller for d_cosim and runs the whole circuit on transistors at typical for two mismatch samples, then prints one die's ID and MASK |
| `make test` | runs the unit tests, the controller smoke bench, the layout rule measurement and `signoff run` on each configuration |
| `make layout` | draws the four-slice core into build/gds/core4.gds |
| `make layout-rules` | measures LU.b and the spacing beside wide metal on the built core |
| `make picture` | renders the built core into doc/core4_layout.png |
| `make generated` | writes again the decks and includes that scripts in `benches/` generate |
| `make crossings` | runs each block's shortest bench at the crossings of process, supply and temperature, with the passives against the devices and at the two equal-supply ends, outside CI, and writes the results into doc/crossings.md |
| `make equal-supplies` | runs the whole circuit at ss_cold with both supplies at 1.08 V and at ff_hot with both at 1.32 V, two samples each, outside CI, and writes the results into doc/equal_supplies.md |
| `make top-faults` | runs the whole circuit at tt through an abort and restart beside the undisturbed screen, two samples each, outside CI, and writes the results into doc/top_faults.md |

The tools are ngspice 45 with the IHP SG13G2 kit in `$PDK_ROOT`, Icarus Verilog, KLayout's Python in `$PYTHON_EXE` (by default /opt/eda/bin/python3) for the kit's device cells, Python 3 with NumPy, pytest and the klayout module, and `signoff`. `.ci/run` installs the Python packages into a virtual environment under build/venv, calls `make test`, and prints the ngspice CPU time of each bench and the wall time of the whole run.

## Files

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block |
| rtl/ | the controller in SystemVerilog |
| benches/ | ngspice decks, the script that runs the screening benches with the bias block held at its operating point, and the scripts that write the regular decks |
| readout/ | the bit-readout measurement that the benches' post scripts use |
| layout/ | the script that draws the four-slice core, and the script that measures LU.b and the spacing beside wide metal on a built layout |
| signoff/ | the sign-off configurations, the locked limits and the open items |
| tests/ | unit tests of the measurement, the controller smoke bench, and their inputs in tests/cases/ |
| doc/ | the design review table, block notes and the notes on design failures |
