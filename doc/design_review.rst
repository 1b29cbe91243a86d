Design review
=============

The findings below came from reading the plan against the specification. Each was shown with a failing case, and the plan was changed before design started. The later tables hold the cases found by later readings of the design. A test or run marked *later* does not exist yet, and the part it needs is listed in ``signoff/pending``, as is every run kept outside CI.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A 16-finger replica at I_C = 1 uA needs 16 uA of bias, so either the screen takes about 35 uW or I_C falls to 0.1 uA, where the margin masks half the bits.
     - high
     - IREF of 2 uA into the 16-finger replica sets I_C = 125 nA. The margin step is IREF/320 (25 nA at code 3) and the second-stage tail carries about 3.2 uA at tt with its drain at half the supply.
     - ``screen_power`` and ``masked_fraction`` rows, and the operating-point table in the bias notes
   * - 2
     - A margin switch in the drain path loads only one integration node when closed and cancels about half of the margin.
     - medium
     - The margin legs keep their drains on DP and DN and are switched at their sources.
     - ``decide_margin``, ``decide_offset`` and ``decide_errors`` rows of the ``slice_decide`` bench at every corner
   * - 3
     - With IREF absent the starved taps float, CK can stick high, and a bit that never saw its pair is reported unmasked.
     - high
     - BIAS_EN low makes the line a plain inverter chain that holds CK low, and V is also checked low on the rising edge.
     - controller smoke bench (V stuck high), and ``top_iref_absent`` in CI (whole circuit at tt, schematic, IREF open) with rows for a full mask, every slice clock low and the analog power, as finding 13 records
   * - 4
     - BIAS_EN falling while an edge is inside the delay line leaves late slices with CK high and a tap drawing crowbar current.
     - medium
     - BIAS_EN falls a full cycle after the last DECIDE fall, and the disabled line still passes any edge in flight.
     - controller smoke bench (abort and restart), ``top_abort`` in CI (whole circuit at tt, schematic, EN dropped in the first plus decision) with the rows ``abort_clocks_high`` and ``abort_idle_current``, and ``top_restart`` through ``make top-faults``, which raises EN again and compares the restarted ID and MASK with the undisturbed screen of the same draws (doc/top_faults.md)
   * - 5
     - TRIM taken straight from the pins lets a change during the screen unmask a bit that the default screen masks.
     - medium
     - TRIM is registered at the trigger and held, and the bias legs follow TRIMQ.
     - controller smoke bench (TRIM written during the screen); ``controller_tb`` is *later*
   * - 6
     - The CPU budget counted too few ``core_flips`` runs and no planted faults, and put a ``top`` run at half its real cost.
     - medium
     - The budget was redone from every row and fault, and the first ``top`` run is timed.
     - CPU time of each bench and wall time of the whole CI run, read from the CI log
   * - 7
     - A drift budget of 0.5 Im on the whole decision current cannot hold, because the part that scales with I_C moves by 1.6 Im between corners.
     - medium
     - Only the part of the drift that does not scale with I_C is budgeted at 0.5 Im.
     - ``core_flips`` row at every corner. ``model_params`` prints each instance's currents at every corner, and the project's row ``model_drift`` holds the part of the drift that a threshold difference does not explain within 0.5 Im. That row is missed at ss_cold and stands open, as the slice model notes explain.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - ID_VALID comes from a fixed count of cycles, so a dead delay line at a cold corner masks every bit and the cycle count still passes.
     - high
     - The ``top`` measurement returns ``valid_cycles`` only when the serial stream equals ID and MASK, every unmasked bit equals its slice's first decision, and at least 8 bits are unmasked. The last tap has a row of its own.
     - ``top`` readout tests, ``delay_last_tap`` and ``delay_insertion`` rows at every corner
   * - 2
     - ``core_flips`` counts flips only among bits unmasked at both conditions, so a core whose bits are all masked reads zero flips.
     - high
     - The same runs print the share of bits unmasked at both conditions, held to at least 0.5 at every corner.
     - ``core_unmasked`` row
   * - 3
     - Controller levels at 1.08 V enter a 1.32 V analog domain without shifting, which starves the first delay tap and leaves the BIAS_EN pull-up partly on.
     - medium
     - DECIDE, BIAS_EN, MP, MN and TRIMQ pass through level shifters into VDDA, and the controller reads Q and V through buffers on VDDD.
     - the locked corners, which take VDDD at the other end of its range from VDDA (ss_cold with VDDD 1.32 V, ff_hot with VDDD 1.08 V), so every row at every corner crosses the shifters at their harder split. The ``delay_taps`` bench drives DECIDE, BIAS_EN and TRIMQ from the controller supply through the shifters, and its rows ``delay_insertion_vddd_high`` (ff_hot, VDDD 1.32 V) and ``delay_last_tap_vddd_low`` (ss_cold, VDDD 1.08 V) keep the equal-supply ends in CI. ``make equal-supplies`` runs the whole circuit at both ends (doc/equal_supplies.md).

Findings on the first cut
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 8
     - The margin master and the starve sink are single small devices, so their mismatch against the 16-finger replica spreads the margin current and every starve current from die to die with a log sigma near 0.8.
     - high
     - The master is a stack of 52 fingers (13 levels of four, w=0.15u l=0.2u) that carries one replica finger's current over five times the replica's gate area. The VBP sink is a stack of 30 fingers (ten levels of three, w=0.15u l=0.35u), also five times that area, whose length brings it near moderate inversion so that the replica's own mismatch moves the starve currents less. The replica's mismatch remains, and sets the floor of the margin reference spread.
     - ``margin_reference_spread`` (sigma over mean of the code-3 leg current into the VBM diode over IREF, 32 samples at every corner, at most 0.25) read 0.71, 0.91 and 0.56 at tt, ss_cold and ff_hot before the fix and 0.19, 0.24 and 0.15 after. ``delay_last_tap_mismatch`` (``last_tap``, 32 samples at every corner, at most 200 ns) read 45 to 229 ns before, with 4 of 96 samples over the limit, and 54 to 154 ns after, both rows from ``signoff sim signoff/mooring_id.toml margin_reference last_tap``. ``signoff sim signoff/mooring_id.toml bias_op --corner tt --samples 12`` gave a code-3 margin current of 11 to 136 nA (sigma 37 nA) and a code-3 VBM of 165 to 256 mV before, and 23 to 58 nA (sigma 10 nA) and 182 to 215 mV after. All figures are from the schematic.
   * - 9
     - VBM, held by one 25 nA diode, droops from 200 mV to 135 mV while the sixteen slices decide and overshoots at precharge, so the late slots decide with a fraction of their margin.
     - high
     - The margin replica carries many times the code current, as fingers of the slice margin device fed by as many copies of every unit leg, and VBM has a 3.75 pF MIM capacitor to VSSA. With 24 times, the bias block's static current rose from 2.90 uA to 3.53 uA at tt, and the block drew 4.01 uA at ff, -40 C and 1.32 V, so the replica now carries 20 times. With 24 times, and VBM settles 2.45 us after BIAS_EN rises at code 3 (1.15 us before), ahead of the first margin decision 12 cycles later.
     - ``margin_in_place`` on the whole analog circuit at every corner, with rows ``in_place_margin_first`` and ``in_place_margin_last`` on the limits of ``decide_margin``. Before the fix, slot 15 kept 0.19 to 0.24 of its margin; after it, 0.93 to 0.98 (table below).
   * - 10
     - ``slice_decide`` has no mismatch, so a latch drawn too small would pass every row with an offset of zero.
     - medium
     - The ``latch_offset`` bench runs the latch alone. DP and DN are discharged by two copies of the CGU device, with the kit's mismatch switched off on them alone (``mm_ok=0``), through a copy of the ground switch, and biased from 2 uA into a 16-finger replica as in the bias block. A gate imbalance between the two sinks is found by a 10-step bisection of 150 ns transients and read as a current from copies of the sinks whose drains sit at the middle of a decision. A CGU pair of the same sample, under mismatch, gives the pair difference at the same drain voltage. The latch is listed as a cell, so the bench takes its netlist from the library. The goal ``latch_offset_share`` holds the largest ratio of offset sigma to pair-difference sigma over the three corners to at most 0.05, one pair of rows a corner.
     - ``signoff sim signoff/mooring_id.toml latch_offset --corner CORNER --samples 32 -j 2`` at tt, ss_cold and ff_hot, from the schematic: offset sigma 2.45, 2.31 and 3.01 nA against pair-difference sigma 224, 247 and 206 nA, ratios 0.011, 0.009 and 0.015, at 1.9 to 4.0 CPU seconds a run and about 240 for all 96. The same runs on a copy of the latch with its input pair at w=0.15u l=0.13u give 11.4, 11.8 and 12.6 nA, ratios 0.051, 0.048 and 0.061, and the goal fails.
   * - 11
     - A ``top`` run took 41 to 46 CPU minutes and 3 of 10 stopped with a time step too small, and CI came within 10 minutes of its limit.
     - high
     - Partly fixed. ``slice_screen`` and ``core_flips`` hold the bias block's outputs at the operating point of each draw, which cut them to 2,588 and 14,527 CPU seconds from 12,047 and 27,114, and ``top`` lost the kit buffers on Q and V, which cut a completed whole-circuit run to 2,603 to 2,922 s from 4,205 to 4,476 s. A stop is a Newton iterate that reaches NaN while a latch turns regenerative during a long step, and ngspice starts every shorter retry of the kit's compiled devices from that iterate. A charge tolerance of 0.1 fC lets the truncation error control cut the step ahead of each regeneration, and the screens keep it. Every whole-circuit setting tried that takes fewer points (``xtrtol`` 7 with or without a damped trapezoidal rule, reltol 1e-3, Gear integration) stopped more runs than the first cut's, some at tt, so ``top`` keeps the first-cut setting. In the sign-off run of the held-bias design three of the ten whole-circuit runs stopped, two at ss_cold and one with VDDD at 1.32 V, and they stay open. That run took 5,529 s on 8 cores and 42,721 CPU seconds, so the 30-minute budget is still not met. Later, ``top`` and every whole-circuit fault deck took ``xtrtol`` 7 with the charge tolerance, which completed every whole-circuit run tried (the design failure notes, third round), and the split-supply decks were folded into the corners. The sign-off run of a fresh clone with the reference check then completed all six ``top`` runs in 2,769 to 2,958 CPU seconds each and took 4,652 s on 8 cores and 33,026 CPU seconds, still about twice the 30-minute budget.
     - the stop traced with ``set ngdebug`` and the step-control trials in the design failure notes, ``core_flips`` at every corner, and the CPU time of each bench in the CI log

Findings on the corners and mismatch work
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 12
     - ``slice_screen`` and ``core_flips`` held VBC and VBM with 0 Ohm sources at the operating point of each draw, so four specification rows were judged with an ideal source in place of the bias block's output.
     - high
     - Each held source drives its node through the bias block's own small-signal output resistance at that draw, measured by a transfer-function analysis in the operating-point deck (18.3 to 19.2 kOhm on VBC and 61 to 99 kOhm on VBM at tt), with the route capacitance and, on VBM, the 3.75 pF capacitor. ``core_flips`` measures them again at typical.
     - ``held_bias_agreement`` in CI: ``slice_screen_real_bias`` screens 16 draws at tt on the held sources and again on the bias block with the same noise, and counts the bits and masks that differ (at most one output in the 16 draws). Its first run (``signoff sim signoff/mooring_id.toml slice_screen_real_bias --corner tt --samples 16 -j 2``, schematic) found no difference in any bit, mask or decision. The held sources with the resistances gave the same bits and masks as the 0 Ohm sources on the same 16 draws. In the sign-off run of a fresh clone the row met with no difference in 16 draws. Two ``core_flips`` runs at ss_cold then stopped on the ringing of the trapezoidal rule at the held VBC, and ``core_flips`` takes the damped rule since (the design failure notes).
   * - 13
     - With IREF open the screen drew 81 to 82 uW, because every starve device of the delay line was off, the taps leaked until slice clocks stuck high, and each stuck slice held its second-stage tail on.
     - medium
     - A reference check in the bias block (sixteen CGU devices at VBC against a pull-up stack that needs no reference) holds the block's internal enable and the slice clock DECIDE low until current flows into IREF. It passes at 41 to 47 nA of IREF and draws 22 to 27 nA, and the bias block notes give its figures.
     - ``top_iref_absent`` in CI (signoff/start_up.toml, whole circuit at tt, schematic): rows ``iref_absent_unmasked``, ``iref_absent_clocks_high`` and ``iref_absent_power`` (at most 20 uW). The power fell from 82.17 uW to 0.115 uW on the same deck without and with the check (``signoff sim benches/top_faults.toml top_iref_absent --corner tt --samples 0 -j 1``, when the deck still stood in that configuration). The sign-off run of a fresh clone met all three rows, with MASK 0xFFFF, no slice clock high and 0.116 uW. A first form of the check, with an inverter in place of the NOR gate with BIAS_EN, held the enable high through the supply ramp and stopped a ``top`` run, as the design failure notes record.
   * - 14
     - ``margin_reference_spread`` read 0.226 at ss_cold on 32 samples against 0.25, within the sampling error of 32 draws, and it carries the replica's own mismatch, which cancels in the ratio that sets masking.
     - medium
     - The row runs on 128 samples, and a second row, ``margin_cgu_spread``, holds the spread of the margin over the die's own CGU current to at most 0.25. Both currents are read on mismatch-free copies of the slice's margin device and CGU device at the die's VBM and VBC.
     - ``margin_reference``, 128 samples at every corner in CI. ``signoff sim signoff/mooring_id.toml margin_reference --samples 128 -j 2`` (schematic, before the reference check, which leaves every draw of the block as it was) read 0.133 to 0.218 for the spread against IREF and 0.072 to 0.138 against the die's CGU current. The sign-off run of a fresh clone read 0.173, 0.218 and 0.133 against IREF and 0.095, 0.138 and 0.071 against the CGU current at tt, ss_cold and ff_hot.

Findings on the drawn core and the model
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 15
     - The latch tail conducted until DP or DN fell, so a decision's energy followed 1/I of the pair.
     - medium
     - The tail opens through long DP- and DN-gated devices, and fully once VB falls.
     - ``slice_screen_energy``, every draw

VBM droop in place
------------------

The ``margin_in_place`` bench drives the whole analog circuit from plain sources on the controller supply with the bias on and the margin code at 3. It runs a zero-margin decision with a known imbalance equal to the injected current on slots 0 and 15, then a plus-margin and a minus-margin decision, each a full 1 MHz cycle. The split between DN and DP of a slot is read where their mean falls through the level at which the zero-margin decision began to regenerate, and the known imbalance scales it into a current. Each margin is then given over the current of a copy of a margin leg at the settled VBM, the reference of ``slice_decide``, so the limits of ``decide_margin`` (0.8 to 1.25) apply to each. The droop is the largest fall of VBM below its settled value while DECIDE is high, and the overshoot the largest rise above it at precharge.

The figures below come from the schematic, each from one run of ``signoff sim signoff/mooring_id.toml margin_in_place --corner CORNER``, before and after the fix of finding 9. A margin pair gives the plus and the minus margin.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, before
     - tt, after
     - ss_cold, before
     - ss_cold, after
     - ff_hot, before
     - ff_hot, after
   * - VBM settled
     - 202.4 mV
     - 203.4 mV
     - 313.8 mV
     - 315.0 mV
     - 68.2 mV
     - 68.5 mV
   * - VBM droop
     - 73.3 mV
     - 2.3 mV
     - 61.5 mV
     - 1.8 mV
     - 84.6 mV
     - 2.9 mV
   * - VBM overshoot
     - 70.2 mV
     - 2.0 mV
     - 59.5 mV
     - 1.6 mV
     - 85.8 mV
     - 2.7 mV
   * - Margin of slot 0
     - 0.869, 0.868
     - 0.987, 0.987
     - 0.900, 0.897
     - 1.014, 1.013
     - 0.860, 0.860
     - 0.964, 0.965
   * - Margin of slot 15
     - 0.203, 0.203
     - 0.952, 0.950
     - 0.192, 0.188
     - 0.979, 0.963
     - 0.239, 0.240
     - 0.930, 0.929
   * - ngspice CPU seconds
     - 134
     - 150
     - 118
     - 114
     - 133
     - 122

This read agrees with the bisection of ``slice_decide``. After the fix, ``slice_decide`` gives a margin ratio of 0.984 at tt against 0.987 for slot 0 in place, where VBM barely moves before the slot decides.
