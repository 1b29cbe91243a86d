Design failures
===============

Each entry records a failure met while the first cut was built, its cause and its fix.

Decisions that depend on the simulator's time step
--------------------------------------------------

The imbalance at which a slice flips was found by bisection on a slice with no mismatch. With the time step left to ngspice (a 20 ns print step), the flip point came out anywhere from -9 nA to +73 nA, depending on the solver options. With a 2 ns step limit it settled at -0.4 nA at zero margin and -23.0 nA with the plus margin on, for print steps from 0.2 ns to 1 ns. A 50 ns limit kept the zero-margin point but moved the plus-margin point to -30.9 nA.

The cause is the truncation error of large steps while DP and DN ramp and the second stage regenerates, which is not symmetric between the two sides. The ``slice_decide`` bench, which measures the margin itself, therefore runs with a maximum step of 2 ns. The screening benches ``core_flips`` and ``top`` run with 5 ns, where the error was about 3 nA, a tenth of the margin, so it can only move bits that the screen masks anyway. ``slice_screen`` later took the 2 ns limit, as the section on screen power that followed the pair current records. Breakpoints every 2 ns through the decision window alone were tried as a cheaper fix, but they made ngspice take more steps than the plain 2 ns limit.

A balanced pair that never resolves
-----------------------------------

In the first ``slice_decide`` bench the bisection also counted an unresolved decision as an error, and the first step of the search, at exactly zero imbalance with no mismatch, left the latch metastable for the whole 500 ns phase. That is the expected behaviour of a balanced latch, and the screen masks such a bit. The bench now checks resolution only in the known cases at 0.5 and 1.5 times the margin, where every decision must resolve.

A measure window taken from other measures
------------------------------------------

The ``top`` deck first averaged the supply current between two measured BIAS_EN edges in netlist ``.meas`` lines, which ngspice refuses (``Undefined parameter``). The power measure now runs in the control section, where the edges are vectors.

Time step too small at the reference node
-----------------------------------------

With Gear integration, 3 of 112 ``slice_screen`` samples stopped with ``Timestep too small`` at node ``vbc`` while a latch regenerated. Trapezoidal integration with a 1 TOhm shunt on every node ran all 64 samples of the next trial, but a run of all 256 samples at typical stopped 3 of them in the same way, 20 to 130 ns into a decision. A 10 GOhm shunt, a damped trapezoidal rule (``xmu`` 0.45), looser ``vntol`` and ``abstol``, and Gear integration at a relative tolerance of 1e-4 each moved the stops to other samples, 1 to 8 of 256 each time.

The stopped runs had taken a full 5 ns step into the start of regeneration and could not converge from the point they reached, whatever the next step. The truncation-error control had not shortened the step ahead of regeneration because ngspice's default charge tolerance, 10 fC, is larger than the gate charge of every device in a slice, so errors on device charges never counted. ``slice_screen`` sets ``chgtol`` to 0.1 fC, and all 256 samples then ran, each taking about 1.5 times the CPU time it took before. The same setting doubled the CPU time of a ``core_flips`` run and took a ``top`` run past 70 minutes, so those two benches keep the default. With the default, 27 ``core_flips`` samples at typical ran through, but in the full sign-off run 7 of the 32 ``core_flips`` runs at ss_cold stopped in the same way, while with 0.1 fC all 32 had run in a trial. The step control of every screening bench was chosen again later, as the section on simulation cost below records.

Time step too small in the whole circuit
----------------------------------------

With the 1 TOhm shunt, 2 of 8 ``top`` runs stopped with ``Timestep too small`` and no node named, one at ss_cold at 20.2 us and one at ff_hot with VDDD 1.08 V at 14.1 us. Gear integration stopped a typical run at 12.1 us instead. The stops are repeatable and come 60 to 170 ns after a falling CLK edge. In both that were examined, a starved delay tap was switching, and the node between its NMOS switch and its starving device was crossing VSSA while Newton iteration failed to converge down to the smallest step. More iterations a time point stopped at the same place. A 10 GOhm shunt on every node, Gear integration at a relative tolerance of 1e-4, and a 2 ns step limit each ran both stops through, and the shunt was the cheapest of the three. In the full sign-off run with the shunt, 3 of the 10 ``top`` runs still stopped with the same message, not yet examined, at ss_cold sample 1 and at both ss_cold runs with VDDD 1.32 V, so those rows stay open. The configuration sets the 10 GOhm shunt for every bench. It draws at most 0.13 nA from a node at 1.32 V, a thousandth of the pair current, and it is the same on DP and DN.

Noise samples that set the time step
------------------------------------

The pair noise was first injected as a random current that changed every 8 ns. Its breakpoints set the time step everywhere, and a ``core_flips`` run took about 150 s. The integrator sees only the average of the noise over one decision, so each decision now gets one random value, changed during precharge, whose size is the pair noise from ``.noise`` integrated up to the bandwidth of a 31 ns integration. A run then took about 88 s.

A wire resistor that the sign-off tool cannot read
--------------------------------------------------

The first bias block joined the IREF pin to the replica through the kit's ``Rparasitic``, which the sign-off tool does not know as a device. An ideal element may not join two blocks either, so the IREF pin is now the replica's gate and drain, and the analog top takes that net as VBC.

A margin judged against its nominal value
-----------------------------------------

``slice_decide`` first compared the effective margin with the nominal 25 nA and placed its known cases at multiples of it. The CGU and margin devices carry 1.4 to 1.8 times their nominal currents at the slice's drain voltage, because of drain-induced barrier lowering, and at ff_hot the ratio came out at 1.52 with two known cases on the wrong side. The bench now reads the injected current from a copy of a margin leg at the same bias and judges the effective margin against it, which is what the review finding on the margin switch concerns.

An ID_VALID edge read one cycle early
-------------------------------------

At ff_hot with VDDA 1.32 V and VDDD 1.08 V, the ``top`` measurement refused a readout whose serial stream was right, because it sampled SDO one cycle late. The deck writes its waveforms on a 20 ns grid, and ID_VALID and CLK both rise inside one grid step, so the interpolated crossing of ID_VALID landed a few picoseconds before the crossing of the clock edge that launched it. The measurement then took the previous edge as the launching one. It now looks for the launching edge up to a quarter period after the ID_VALID crossing, and a test case places ID_VALID's crossing 10 ns before its clock's.

A threshold band on the controller inputs
-----------------------------------------

A band between 30 % and 70 % of VDDD was tried on the bridges from the slice buffers to the controller, to see whether it avoided a time step too small in ``top``. Inside the band the bridge passes an unknown level, and the controller counts both the step from 0 to unknown and the step from unknown to 1 as rising clock edges, so DECIDE started three cycles early. The bridges keep a single threshold at half of VDDD.

Simulation cost and the step control of each bench
--------------------------------------------------

A sign-off run of the first cut took 110 minutes on 8 cores. Each ``top`` run took 41 to 46 CPU minutes, and 3 of the 10 stopped with ``Timestep too small``. The trials below were run on the schematic, eight at a time on this 8-core machine, and the CPU seconds are ngspice's own count.

**Where the points went.** In the ``top`` deck, most points of a decision cycle fell at the sixteen slice clock edges, each taking about 50 steps of 3 to 10 ps. The log of every ``top`` run carries the line ``Reducing trtol to 1 for xspice 'A' devices``. With any XSPICE device in the circuit, ngspice lowers the truncation error factor from 7 to 1 for every node, and an ``.option trtol`` is overridden (a trial with ``trtol=28`` gave the same 58,627 iterations to the point). Only the control variable ``xtrtol`` sets it back. The slice benches have no XSPICE device. There, the step was set by the 5 ns limit and by the clock edges, because the default charge tolerance of 10 fC lets the truncation error control ignore every device charge in a slice.

**Whole circuit.** The ``top`` deck at tt, sample 1, was run to 14.5 us, which holds three and a half decision cycles.

.. list-table::
   :header-rows: 1

   * - Setting (trapezoidal, reltol 1e-4, unless named)
     - CPU s
     - Time points
     - Iterations
     - Outcome
   * - first cut, 5 ns limit, trtol forced to 1
     - 407
     - 16,284
     - 58,627
     - ran
   * - reltol 1e-3, 5 ns
     - 303
     - 8,190
     - 40,537
     - ran
   * - reltol 1e-3, 20 ns
     - 253
     - 6,095
     - 35,227
     - ran
   * - xtrtol 7, 5 ns
     - 209
     - 9,146
     - 45,375
     - ran
   * - xtrtol 7, 20 ns
     - 87
     - 3,268
     - 35,684
     - stopped at 12.09 us
   * - xtrtol 7, 100 ns
     - 184
     - 6,832
     - 40,727
     - ran; the whole run stopped at ss_cold with VDDD 1.32 V, sample 2, at 14.7 us
   * - xtrtol 7, chgtol 1 fC, 100 ns
     - 244
     - 13,445
     - 52,852
     - ran
   * - xtrtol 7, reltol 1e-3, 100 ns
     - 58
     - 1,644
     - 12,111
     - ran; whole runs stopped in the supply ramp at ss_cold, and at tt (392 s) the readout refused four bits whose slices changed Q after the decision
   * - xtrtol 20, 100 ns
     - 114
     - 3,461
     - 49,434
     - stopped at 14.03 us
   * - xtrtol 50, 100 ns
     - 74
     - 2,120
     - 15,165
     - ran; whole runs stopped in the supply ramp at ss_cold and at ff_hot with VDDD 1.08 V at 15.1 us
   * - xtrtol 50, 10 ns
     - 106
     - 3,265
     - 18,173
     - ran, and the ss_cold supply ramp ran through
   * - Gear, xtrtol 7, 100 ns
     - 258
     - 9,701
     - 47,355
     - ran
   * - Gear, xtrtol 50, 100 ns
     - 177
     - 3,652
     - 31,010
     - ran; all four whole runs tried stopped
   * - Gear, trtol 7, 100 ns, controller replaced by sources
     - 202
     - 9,384
     - 45,141
     - ran, so XSPICE itself costs about a fifth

A relative tolerance of 1e-3 is not usable with these currents. It moved the zero-margin flip point of ``slice_decide`` by 12 to 20 nA and gave wrong decisions in the known cases, and in the whole circuit it let slices lose Q during precharge. ``xtrtol`` 50 with a 10 ns limit was then tried in a sign-off run, and 3 of the first 6 ``top`` runs stopped (ss_cold samples 1 and 2 at 19.1 us and 16.1 us, tt sample 2 at 20.1 us), the last on a row that the first cut met. Tighter Newton tolerances (``vntol`` 1e-8, ``abstol`` 1e-15) moved those stops but did not remove them. ``xtrtol`` 7 with the first cut's 5 ns limit, which only undoes the reduction that XSPICE makes, was then started on all ten whole-circuit cases of the sign-off configuration. It stopped ff_hot sample 1 at 12.1 us, ff_hot with VDDD 1.08 V sample 1 at 18.6 us (a row that the first cut met), ss_cold sample 1 at 14.0 us and both ss_cold runs with VDDD 1.32 V, at 17.1 us and 12.2 us, and the other five runs were ended unfinished. ``top`` therefore keeps the first cut's setting.

**Decisions against the 2 ns reference.** ``slice_decide`` was run at tt with a 10-step bisection (0.2 nA resolution) under each setting. The reference is its own setting, trapezoidal with a 2 ns limit.

.. list-table::
   :header-rows: 1

   * - Setting
     - Zero-margin flip point, nA
     - Margin, nA
     - CPU s
   * - trapezoidal, 2 ns (reference)
     - -0.51
     - 29.27
     - 28.0
   * - trapezoidal, 5 ns, default charge tolerance (first-cut screens)
     - 2.35
     - 31.24
     - 15.9
   * - trapezoidal, 100 ns, chgtol 0.1 fC
     - -0.10
     - 29.79
     - 15.6
   * - trapezoidal, 100 ns, chgtol 1 fC
     - -0.91
     - 29.15
     - 12.8
   * - Gear, 2 ns
     - 0.10
     - 29.98
     - 28.4
   * - Gear, 100 ns, chgtol 1 fC
     - -0.10
     - 29.98
     - 14.7
   * - Gear, 100 ns, default charge tolerance
     - 14.91
     - 27.97
     - 11.1

With the charge tolerance at 1 fC, the truncation error control itself follows the integration and the regeneration, and a 100 ns limit moves each flip point by less than 1 nA, against a tenth of the margin of 2.9 nA.

**Slice screen, 32 samples.** Samples 1 to 32 of ``slice_screen`` at tt were run under the reference setting (trapezoidal, 2 ns, chgtol 0.1 fC) and under the candidates. The reference masked 6 and gave 13 ones, with a mean of 25.7 CPU seconds a run. Trapezoidal integration with a 100 ns limit stopped one sample at node ``vbc`` with chgtol 1 fC (sample 12, 10.1 s a run) and one with chgtol 0.1 fC (sample 9, 13.9 s). Gear integration with a 100 ns limit and chgtol 1 fC ran all 32 with bits and masks equal to the reference in every sample, at 12.5 s a run. In a trial of two ``core_flips`` samples at ss_cold, the first-cut setting stopped sample 2 at node ``vbc`` at 18.5 us and took 68 s for sample 1, and the Gear setting ran both with no flip at 93 s a run. In the sign-off run that followed, however, ``slice_screen`` sample 63 stopped at node ``vbc`` at 16.5 us under the Gear setting after 121 samples had run, while the first-cut setting (trapezoidal, 5 ns, chgtol 0.1 fC) had run all 256. The screening benches therefore keep the first-cut setting.

**The stops.** Every stop ended with the step cut by eight down to 1e-19 s or less from a point that Newton iteration could not leave, so the point reached was itself the trouble, not the step. Where ngspice named a node, it was nearly always the IREF net (``iref`` in the whole circuit, ``vbc`` in the slice benches). With XSPICE devices present it mostly names none. In the whole circuit the stops fell either in the supply ramp at ss_cold, 0.67 to 1.04 us into the run with VDDA at 0.36 to 0.56 V and IREF about 0.1 V above VDDA, or inside a decision. A 100 fF capacitor on VBC let the stopped slice sample run through. A 300 fF capacitor on IREF, a PMOS mirror in place of the ideal reference, and a clock held off until the supplies settled did not remove the ramp stop. With the controller replaced by sources, the ramp stop stayed at node ``iref`` when the sixteen slices, the margin master or the starve sink were taken off IREF one group at a time. With all three off it moved to node ``clk``, and with the sixteen replica fingers also merged into one device it ran through. A pull-down stack of a starved tap alone, at ss and -40 C, and a single device swept through zero drain voltage with its gate on a current-fed diode both ran through. Each setting that cut the CPU time also moved the stops to other runs, some of them on rows that the first cut met.

**Cause of the stops.** A ``core_flips`` run at ss_cold, sample 5, stops 37 ns into its second decision after 5 CPU seconds, and it was used to find the cause. Run again with ``set ngdebug``, and with the operating point given as a nodeset so that the warnings of the operating-point search do not use up the ten that ngspice prints, its log reads ``non-convergence, node vbc is nan`` at the stop. The Newton iterate holds NaN, and the node that ngspice names is only the first node in its numbering: with the reference source written after the core, the same run stops at the same time and names ``bias_en``. The IREF net was named so often because the fixtures define it first.

A NaN, once reached, stops the run whatever the step. After a failed attempt, ngspice's transient loop cuts the step by eight and starts again without restoring the solution vector. Its built-in MOS models predict a retried point from their stored states, but the kit's compiled PSP devices take their terminal voltages from the last iterate (ngspice's OSDI load passes ``CKTrhsOld`` as the previous solution), so every shorter retry begins at the same NaN. At ss and -40 C, a DC sweep of a pair-sized NMOS over -2 V to 3 V on drain and gate, and 700 operating points with random terminal voltages (up to 50 V for 400 of them and up to 1 MV for the rest), gave no NaN, and a PMOS gave NaN at 4 of 90 such points, each with a terminal 4 kV or more away. The NaN therefore follows a Newton update that runs away. An update runs away where the Jacobian is nearly singular, which happens when a latch turns regenerative during a long step: the negative conductance of the cross-coupled pair cancels the capacitors' 2C/h for a step h near 2C/gm, of the order of 0.1 ns for a few femtofarads against tens of microsiemens, while the slow approach of DP and DN lets the step grow to several nanoseconds. In the sample-5 run the step had grown from 1.4 ns to 3 ns while two latches of the core were still waiting to resolve.

Three candidates were ruled out. The gate resistance that the kit's PSP card sets through RINT (100 to 700 Ohm) was set to zero in a copy of the model, and the stopped run took the same 7,388 points and stopped at the same time. The charge and the reported capacitance of a pair device agree through zero drain voltage (0.109 fF from the charge against cgd plus cgdol). Device bypass and ``itl4`` (30 and 100) changed nothing, not even the number of points before the stop.

**Step control chosen.** The fix is to let the truncation error control see the device charges, so that the step is cut ahead of each regeneration. With the default charge tolerance of 10 fC every device charge in a slice is below the tolerance. ``slice_screen`` has run at 0.1 fC since the first cut. Run on samples 1 to 32 at tt, its setting (trapezoidal, 5 ns limit, chgtol 0.1 fC) gave the same bits and masks as the 2 ns reference in every sample (6 masked, 13 ones) at 18.6 CPU seconds a run against 25.7. The ``core_flips`` corner screen alone at ss_cold, seeds 1 to 16, stopped seeds 2, 5 and 16 under the first-cut setting, whose other 13 runs took 48 to 69 s of analysis time. It ran all 16 seeds both with a 2 ns limit (63 to 79 s a run) and with chgtol 0.1 fC at the 5 ns limit (65 to 103 s). ``core_flips`` takes the charge tolerance, as the slice screen does, because a step limit alone did not hold in the whole circuit: ``top`` with ``xtrtol`` 7 and a 2 ns limit stopped all four runs tried (ss_cold sample 1 at 14.0 us, both ss_cold runs with VDDD 1.32 V at 23.0 us and 12.0 us, and tt sample 1 at 25.1 us). Run through ``signoff sim`` at all three corners with 32 samples each, ``core_flips`` with the charge tolerance completed all 96 runs with 0 flips, at 105 to 161 CPU seconds a run and 12,164 s in all, against 7,503 s for the first cut's 89 complete runs and 7 stopped ones. With ``xtrtol`` 7 and chgtol 1 fC at 5 ns, ``top`` still stopped ss_cold with VDDD 1.32 V, sample 2, at 13.0 us.

``top`` with ``xtrtol`` 7 and chgtol 0.1 fC at 5 ns ran through ss_cold sample 1, which stops at 26.6 us under the first-cut setting, and read 63 cycles and the same ID code at tt and ss_cold. It took 3,235 CPU seconds at tt (171,730 points) and 3,266 s at ss_cold, against 2,267 to 2,535 s for the first cut. It also ran both ss_cold runs with VDDD 1.32 V, which stop at 22.6 us and 31.1 us under the first-cut setting, in 3,382 s and 3,528 s, and each read 63 cycles. This setting completed every whole-circuit run tried, but at about 55 CPU minutes a run the ten whole-circuit runs alone take about 34,000 CPU seconds, and because signoff starts the four split-supply runs only after all the others, CI would run past its 120-minute limit. ``top`` therefore keeps the first-cut setting, and its three stopped runs stay open.

A relative tolerance of 1e-3 on ``top`` alone, with the truncation error factor left as XSPICE sets it, was run at ss_cold through ``signoff sim`` (``top --corner ss_cold``). It spent about 11 CPU seconds a simulated microsecond against about 36 for the first cut, but it stopped sample 1 at 13.0 us and the run with VDDD 1.32 V, sample 1, at 12.1 us, earlier than the first-cut setting does. The other runs of that trial were ended unfinished.

The 30-minute budget
--------------------

At most 30 minutes on 8 cores is at most 14,400 CPU seconds, with no single run longer than 30 minutes. The last whole CI run on a fresh clone spent 39,264 ngspice CPU seconds: ``top`` 20,719 s in 10 runs of 1,012 to 2,510 s, ``core_flips`` 13,136 s in 96 runs, ``slice_screen`` 5,126 s in 256 runs, and the three block benches 283 s together. The locked rows fix those run counts. ``core_flips`` and ``slice_screen`` alone need 18,262 s, and one ``top`` run at any setting that completes it takes longer than 30 minutes.

The cost of a run is set by the latch regenerations. A decision cycle holds sixteen regenerations and sixteen resets, and the truncation error control follows each of them through about 90 points, because the imbalance grows by ten or more e-folds and the step tracks the growth. Over the 64 cycles of a ``top`` run that is about 184,000 points, against the 171,730 that the completing setting took at tt, and each point evaluates about 600 compact-model devices about five times. The three kinds of attempt recorded above (a looser relative tolerance, a longer step limit with the truncation error factor restored, and Gear integration) each cut the points, and each stopped runs that the first cut completes. The budget is therefore not met with the locked rows, and the CPU time of each bench is printed by every CI run.

The sign-off run of the repaired design, on a fresh clone and on another machine of the same kind, took 10,424 s on 8 cores and 79,502 ngspice CPU seconds. The ten whole-circuit runs took 37,636 s (4,205 to 4,476 s for each of the eight that completed, and two stopped at ss_cold), ``core_flips`` 27,114 s in 96 runs, ``slice_screen`` 12,047 s in 256 runs, and the other benches and the planted fault 2,705 s together. A run on that machine took 1.5 to 1.75 times the CPU time of the same run in the earlier sign-off run.

The sign-off run of the held-bias design (``.ci/run`` on a fresh clone, this machine) took 5,529 s on 8 cores and 42,721 ngspice CPU seconds. ``top`` took 14,169 s in 6 runs and the split-supply decks 8,988 s in 4 runs. Each of the seven whole-circuit runs that completed took 2,603 to 2,922 s, against 4,205 to 4,476 s before, and three stopped (ss_cold samples 1 and 2 at 32.03 us and 20.06 us, and VDDD 1.32 V sample 2 at 17.03 us). ``core_flips`` took 14,527 s in 96 runs (114 to 219 s a run, against 27,114 s), ``slice_screen`` 2,588 s in 256 runs (9 to 16 s a run, against 12,047 s), and the other benches and the planted fault 2,449 s together. The whole-circuit runs are now half of the CPU time and ``core_flips`` a third, so the 30-minute budget (14,400 CPU seconds) is still missed by about three times.

The sign-off run that added the charge tolerance to ``margin_in_place`` (``.ci/run`` on a fresh clone, this machine, with other simulations sharing the machine for about its first 20 minutes) took 6,241 s on 8 cores and 43,703 ngspice CPU seconds. The ten whole-circuit runs took 25,130 s, ``core_flips`` 13,101 s, ``slice_screen`` 2,822 s and ``margin_in_place`` 925 s in 3 runs (303 to 312 s, against 186 to 209 s without the charge tolerance). The same three whole-circuit runs stopped at the same times as before, since the decks had not changed. The whole-circuit fault runs of ``make top-faults`` would add about 14,000 CPU seconds, which is why they run outside CI.

Split-supply runs at the end of the sign-off run
------------------------------------------------

The two split-supply rows were first written on the ``top`` bench with ``at = {vddd = ...}``, and signoff starts such runs only after every other run has started. Four whole-circuit runs of about 48 minutes each would then run alone on four of the eight cores at the end. The sign-off run of the repaired bias block had not started them 86 minutes in, when it was ended unfinished, so it would have taken about 135 minutes, an estimate from the CPU times of its finished runs.

The rows then moved to two copies of the ``top`` deck, written by benches/top.py, that hold VDDD at 1.08 V or 1.32 V and save it for the readout. Each copy differs from ``top`` only in the controller supply, which a unit test checks, and its deck equals the one that ``at`` produced apart from the parameter's name. Within one configuration, however, signoff queues the runs in the order of the rows, with the specification's rows first, so the copies still waited behind the 256 ``slice_screen`` and 96 ``core_flips`` runs. The split-supply rows therefore have a configuration of their own, signoff/split_supplies.toml, with the same two corners as the specification, and ``make test`` runs it beside the main one.

Simulation cost of the stacked bias devices
-------------------------------------------

The margin master and the starve sink became stacks of 13 and 10 levels to bring their area to five times the replica's. In the next sign-off run, which was ended unfinished after 86 minutes, a ``slice_screen`` run took 27 CPU seconds against 20 before, a ``core_flips`` run about 180 against 137, and a whole-circuit run 2,756 to 2,970 against 2,267 to 2,535. Two ``slice_screen`` samples at tt, run side by side with single devices in place of the stacks, took 24 and 26 s against 32 s with the stacks, so most of the rise comes from the stacks. Their internal nodes carry the master and sink currents through very small capacitances, and every clock edge that moves VBC moves them too.

Fewer instances in the bias block
---------------------------------

The bias block holds 100 compact-model instances against 32 in a slice, so it is two thirds of the ``slice_screen`` circuit and a third of the ``core_flips`` circuit. Four ways to make it cheaper were tried with ``signoff sim``, eight runs at a time on one 8-core machine, against the design as it stands.

.. list-table::
   :header-rows: 1

   * - Change
     - Bench and samples
     - Result against the design as it stands
     - Outcome
   * - master and starve sink as single devices of the stacks' gate area (w 2.4 um, l 2.6 um, 4 fingers, and w 1.35 um, l 3.5 um, 3 fingers)
     - ``slice_screen``, tt, samples 1 to 8
     - 41.4 CPU s a run against 49.5 s, but all 8 samples masked, because the long master carries far more than IREF/16
     - not taken
   * - a 1 pF MIM capacitor on IREF
     - ``slice_screen``, tt, samples 1 to 8
     - 59.5 CPU s a run against 49.5 s
     - not taken
   * - the sixteen replica devices as one instance of 16 fingers
     - ``margin_reference``, 32 samples at each corner
     - mean margin 27.1 nA at tt against 23.3 nA, because in the kit's model a fingered device does not carry the current of as many single devices, so the replica no longer matches the slices' single-finger CGU devices
     - not taken
   * - the twenty margin unit diodes as one instance of 20 fingers, and the units of trim legs 1 and 2 as one instance each (23 fewer instances)
     - ``margin_reference``, 32 samples at each corner
     - mean margin 23.0, 20.1 and 24.0 nA at tt, ss_cold and ff_hot against 23.3, 20.3 and 24.5 nA, spread 0.181, 0.226 and 0.141 against 0.193, 0.241 and 0.149
     - the unit diodes later became one instance with m=20, as described below, and the trim-leg units stay single

With the last change, ``slice_screen`` samples 1 to 8 at tt took 34.2 CPU s a run against 47.1 s, eight at a time, and ``core_flips`` samples 1 to 4 at tt took 250.8 s against 272.6 s, the two designs run side by side four at a time. The saving in ``slice_screen`` is larger than its share of instances, 23 of 150.

The CPU seconds of a run depend on the machine and on how many runs share it. Samples 1 and 2 of ``slice_screen`` at tt took 38.2 and 35.1 CPU s alone, 42.3 and 40.1 s four at a time, and 51.2 and 44.3 s eight at a time on the machine of these trials, while the bench averaged 27 s a run, eight at a time, in an earlier sign-off run on another machine of the same kind. Figures from different machines are therefore not compared in these notes.

Bias block held at its operating point in the screens
----------------------------------------------------

In ``slice_screen`` the bias block was most of the circuit that every time point evaluates, although its outputs stay at their operating point through the screen. Samples 1 and 2 at tt took 41.8 and 38.7 CPU seconds, two at a time, and the same two runs with the bias block cut down to its replica and VBM held by a source took 14.6 and 11.6 s.

``slice_screen`` and ``core_flips`` are now command benches run by benches/held_bias.py. For each sample it first runs an operating point of the bench's own devices with the bias block added after them (benches/slice_screen_point.spice, benches/core_flips_point.spice), and then the screen with VBC and VBM held by sources at the voltages that this draw gives (benches/held_sources.spice). ``core_flips`` takes a second operating point at typical and switches the held values with the rest of the typical corner. The bias instance comes last because the kit draws mismatch in netlist order: the bench's devices then draw the same values in both simulations, and the bias block draws after them instead of repeating their numbers. Run on the operating-point deck and on the screen deck of sample 1, the noise copy of a current generation unit carried 37.7484 and 184.393 nA in both, equal to the six digits in which the held voltages are passed.

Samples 1 to 12 at tt were run again as one transient with the bias block placed after the slice, so that every device kept its draw. Bits and masks were those of the held screens in all twelve, and the DP to DN skew of the first decision agreed within 0.1 %. The same twelve runs with the bias block as it stood before this change (the replica of 24 times and twenty single unit diodes) gave the same bits and masks again.

The first held sources left out two effects. One slice moves the real VBM by about a sixteenth of the 2 mV droop that ``margin_in_place`` measures with all sixteen slices. The kicks of the pair's gates on VBC are common to both devices of a pair.

Samples 1 to 32 of ``slice_screen`` at tt then took 11.3 CPU seconds a run, four at a time, with 6 masked and 18 ones (with the merged replica described below). Two ``core_flips`` samples at ss_cold took 140.5 and 140.4 s a run, two at a time, against 237 to 338 s a run in the last sign-off run, and each had no flip.

Held sources without the bias block's output impedance
------------------------------------------------------

The first held sources were ideal, so the held screens judged ``ones_fraction``, ``masked_fraction``, ``core_flips`` and ``core_unmasked`` with VBC and VBM held by 0 Ohm sources. In the macro VBC is the IREF pin behind the replica's 1/gm, and VBM is the margin replica's diode with the capacitor XVBMDECAP, so the kicks of a slice's own gates move both nodes, which then settle through the block's output resistance.

Each held source now drives its node through the bias block's small-signal output resistance at the same draw, with the node's capacitance from the macro's netlist (benches/held_sources.spice, and the route outside the block in each bench). The operating-point deck measures both resistances with a transfer-function analysis from IREF and prints them beside the held voltages, and ``core_flips`` measures them again at typical and switches them with the held voltages. The MIM capacitor is a plain element scaled by the kit's area capacitance, because a kit MIM capacitor ahead of the bench's devices would take a mismatch draw from them.

.. list-table::
   :header-rows: 1

   * - Node
     - Resistance at tt, ss_cold, ff_hot
     - Capacitance at tt
   * - VBC
     - 18.3 to 19.2 kOhm (16 draws), 15.0 to 15.1 kOhm, 23.3 to 23.4 kOhm (2 draws each)
     - 20 fF of route in the bias block, 10 fF in the analog top and 3 fF in each core4 not simulated (42 fF in ``slice_screen``, 39 fF in ``core_flips``)
   * - VBM
     - 61 to 99 kOhm (16 draws), 87 to 91 kOhm, 84 to 85 kOhm (2 draws each)
     - 3.75 pF of XVBMDECAP with the same route as VBC

The resistances come from ``signoff sim signoff/mooring_id.toml slice_screen --corner tt --samples 16 -j 2`` and from the same command with ``--corner ss_cold --samples 2`` and ``--corner ff_hot --samples 2``, on the schematic. The capacitances scale by 1.1 at ss_cold and 0.9 at ff_hot with the kit's capacitor corner. The gate capacitance of the bias block's own devices and of the other slices on IREF is left out. With a time constant of 0.7 to 0.9 ns on VBC, far shorter than the 60 ns integration, the charge that a kick takes from the integration nodes depends on the resistance and hardly on the capacitance. On VBM the time constant is 230 to 380 ns, so there the capacitor sets the droop.

The resistor's thermal noise reaches the noise copy of the current generation unit through VBC, so the noise estimate of each draw rose by 0 to 3.3%. The held voltages were those of the ideal sources to the six digits printed, so every device kept its draw. Both the ideal and the held sources gave the same bits and masks in samples 1 to 16 at tt (4 masked and 8 ones), at 7.1 and 6.2 CPU seconds a run, two at a time, in two runs made one after the other under different machine loads. ``core_flips`` at ss_cold, samples 1 and 2 (``--corner ss_cold --samples 2 -j 2``, schematic), gave the same bits and masks in both of its screens with either source, at 85.3 and 83.5 s a run before and 88.1 and 87.7 s after, and no flip.

The bench ``slice_screen_real_bias`` checks the held sources against the bias block. On each sample it runs the held screen, then screens the same draw again with the held sources replaced by the bias block of benches/bias_fixture.spice after the slice, as in the operating-point deck, so that every device draws the same mismatch. The second screen takes the noise estimate of the first, so both see the same seeded noise currents. The bench prints both bits and masks, ``differs`` (how many of the bit and the mask differ, 0 to 2), ``decisions_differ`` (the decisions of the 24 that differ in value, resolution or reset) and ``skew_change_ns`` (the change of the DP to DN skew of the first decision on the bias block).

.. list-table::
   :header-rows: 1

   * - Samples 1 to 16 at tt
     - Result
   * - ``differs``
     - 0 in every sample
   * - ``decisions_differ``
     - 0 in every sample
   * - ``skew_change_ns``
     - -0.106 to +0.116 ns, against first-decision skews of 3.9 to 181 ns
   * - CPU seconds a sample, both screens and the operating point
     - 23.3 to 26.9, two at a time

These come from ``signoff sim signoff/mooring_id.toml slice_screen_real_bias --corner tt --samples 16 -j 2``, on the schematic.

Step control of the held screens
--------------------------------

The held ``slice_screen`` was run on samples 1 to 32 at tt, four at a time, under each setting below, with the bias block's replica merged into one instance, a trial that the next section describes. The reference is the bench's own setting, a 5 ns limit with the charge tolerance at 0.1 fC.

.. list-table::
   :header-rows: 1

   * - Setting (trapezoidal, reltol 1e-4)
     - CPU s a run
     - Outcome against the reference
   * - 5 ns, chgtol 0.1 fC (reference)
     - 11.3
     - all 32 ran
   * - 50 ns, chgtol 0.1 fC
     - 9.9
     - sample 9 stopped at 2.61 us, 107 ns into a decision, at node ``ck``
   * - 50 ns, chgtol 0.1 fC, ``xmu`` 0.4
     - 8.8
     - all 32 ran, with the bits and masks of the reference in every sample
   * - 50 ns, chgtol 1 fC, ``xmu`` 0.4
     - 5.4
     - samples 18 and 31 stopped, the other 30 agreed
   * - 50 ns, default charge tolerance, ``xmu`` 0.4
     - 4.9
     - samples 10 and 21 stopped, and 4 of the other 30 masks differed

In stopped sample 9 the switch gates MP and MN, held at 0 V through 1 kOhm, swung by plus and minus 0.25 uV from one point to the next, the ringing of an undamped trapezoidal rule on a node much faster than the step. Run to 24.5 us alone, it stopped again with ``xmu`` 0.45, reltol 1e-3, chgtol 1 fC or ``gmin`` 1e-11, and ran with Gear integration (10.3 s) or with ``xmu`` 0.4 (7.8 s). With the screen's candidate (5 ns print step, 50 ns limit, chgtol 0.1 fC, ``xmu`` 0.4), ``slice_decide`` at tt, ss_cold and ff_hot gave margins of 34.489, 30.774 and 42.249 nA against 34.490, 30.777 and 42.256 nA with its 2 ns reference, and the same zero-margin flip points at tt and ss_cold. At ff_hot the flip point read +1.08 nA against -1.08 nA, the two bisection intervals next to zero, one interval being 2.2 nA or 0.05 of the margin. The candidate therefore keeps each decision within a tenth of the margin. The screens nevertheless keep the reference setting, because the candidate has run on 32 samples only and its saving, about 2.5 s a ``slice_screen`` run and 15 s a ``core_flips`` run, is small beside the cost of a stopped run in CI.

The candidate was then run on the schematic on every screening run of the sign-off configuration at tt and ff_hot and on 16 ``core_flips`` samples at ss_cold, through ``signoff sim`` with two runs at a time, and compared with the reference runs of the last sign-off run. ``core_flips`` gave the bits and masks of the reference in both screens of all 80 runs. ``slice_screen`` stopped samples 86 and 244 with ``Timestep too small`` at 0.616 us and 1.543 us, inside a decision, and sample 103 came out masked where the reference keeps it. It also showed no saving in CPU time (2,770 against 2,567 s over the 254 ``slice_screen`` runs that completed, and 4,589 against 4,262 s over the 32 ``core_flips`` runs at tt, with the machine loaded differently in the two runs), so it was rejected, and the screens keep the reference setting.

Time step too small in the in-place bench at ff, -40 C and 1.32 V
-----------------------------------------------------------------

After the replica went to 20 times, ``margin_in_place`` at the crossing of ff, -40 C and 1.32 V stopped with ``Timestep too small`` at 1.14 us, naming node ``iref`` (``make crossings``, schematic). The bench holds its supplies from the operating point, so the stop lay 40 ns into the plus-margin decision, where the slices regenerate. With the replica of 24 times the same crossing had run and read 0.968 to 0.973 for slot 0. The other five crossings and the three corners of the sign-off run ran through.

The stop is the one described under the step control of the screens: the default charge tolerance of 10 fC hides every device charge from the truncation error control, so the step is not cut ahead of a regeneration. The bench now sets ``chgtol`` to 0.1 fC, as the screens do. ``signoff sim benches/crossings.toml margin_in_place --corner ff_cold_high`` then ran through and read 0.967 for slot 0 and 0.927 for slot 15 with a VBM droop of 2.6 mV (schematic), at 428 CPU seconds against 186 to 209 s a run before.

Whole-circuit step control, second round
----------------------------------------

The ``top`` deck at tt, sample 1, was first run to 14.5 us, six runs at a time, with the bias block's parallel devices merged (the replica, the unit diodes and the units of trim legs 1 and 2, a trial of which only the unit diodes were kept).

.. list-table::
   :header-rows: 1

   * - Setting (trapezoidal, reltol 1e-4, 5 ns limit, unless named)
     - CPU s
     - Outcome
   * - first-cut setting, bias block as drawn
     - 535
     - ran
   * - ``xtrtol`` 7, bias block as drawn
     - 430
     - ran
   * - merged bias block, the 32 kit buffers on Q and V replaced by shorts
     - 410
     - ran
   * - the same with ``xtrtol`` 7
     - 226
     - stopped at 13.02 us
   * - the same with ``xtrtol`` 7 and ``xmu`` 0.4
     - 309
     - ran
   * - merged bias block, buffers kept, ``xtrtol`` 7, ``xmu`` 0.4
     - 375
     - ran
   * - the same with reltol 1e-3
     - 156
     - ran

The cheapest setting was then run whole on all ten whole-circuit cases through ``signoff sim``, ten at a time. It stopped ss_cold sample 1 at 15.51 us, ss_cold sample 2 at 17.06 us, tt sample 2 at 25.04 us, VDDD 1.32 V sample 1 at 11.51 us and VDDA 1.32 V sample 2 at 27.05 us, and the other runs were ended. With chgtol 1 fC added, VDDD 1.32 V sample 1 stopped at 12.08 us. ``xtrtol`` 7 with ``xmu`` 0.4 at reltol 1e-4, run the same way with the bias block as it now stands, stopped ss_cold sample 1 at 12.01 us and tt sample 1 at 12.03 us, 10 to 30 ns after the CLK fall that ends the first decision. The same tt deck run to 12.1 us in place of 70 us passed that point, alone and with Gear integration, chgtol 1 fC, the Q and V buffers replaced, or ``xtrtol`` 7 without damping, because the end time changes the step sequence. A stop therefore shows only that a setting leaves room for one, and a setting can be judged only on whole runs.

Gear integration with ``xtrtol`` 7 took 73 CPU seconds to 12.1 us against 69 s for the trapezoidal rule with ``xtrtol`` 7 alone. Run whole on the ten cases, ten at a time beside the crossings runs, it stopped ff_hot sample 1 at 12.09 us, and the other nine were still running when they were ended 25 minutes in, at about 750 CPU seconds each, ten times what the setting takes to reach 12.1 us. A sign-off run of a fresh clone with that setting (``.ci/run``, twelve runs at a time) stopped ff_hot sample 1 again at 12.09 us after 265 CPU seconds, tt sample 2 at 20.51 us after 1,487 s, and VDDD 1.32 V sample 1 at 22.07 us after 1,545 s. The other seven had not finished at 1,868 to 1,915 CPU seconds when the run was ended 53 minutes in, so a complete run would have cost more than the first cut's. The stop at tt falls on ``id_valid_tt`` and ``screen_power``, which the first cut meets.

``top`` therefore keeps the first-cut step control, trapezoidal integration at reltol 1e-4 with the 5 ns limit and the truncation error factor of 1 that the XSPICE bridges set. It loses instead the 32 kit buffers between the slice outputs and the controller's bridges, which held 128 of the deck's 950 compact-model devices. In the trial table above the buffers and the merged bias devices together cost 125 of 535 CPU seconds. The bridges read Q and V with their 5 fF wire loads against a threshold at half of VDDD, which stands for the controller's input cells, and the controller's outputs still reach the analog top through kit buffers.

Parallel devices of the bias block as one instance
--------------------------------------------------

The twenty margin unit diodes are one instance with ``m=20``. The kit scales the threshold mismatch of a device with its ``m``, so the instance carries the same current as twenty single units and the mismatch of their sum. ``margin_reference`` over 32 samples at each corner then gave mean margins of 22.5, 19.5 and 23.8 nA at tt, ss_cold and ff_hot and a spread of 0.140 to 0.226, against 23.3, 20.3 and 24.5 nA and 0.149 to 0.241 before, which is within the sampling error of 32 draws.

The sixteen replica devices were also tried as one instance with ``m=16``, and the mean margins rose to 25.6, 23.6 and 25.6 nA. One instance draws one threshold shift for all sixteen, with a quarter of a single device's 28 mV sigma, while sixteen devices in weak inversion each add a current that grows exponentially with their own shift, so their sum exceeds the nominal current by about a third at a given gate voltage. The merged replica therefore no longer holds the drawn circuit's VBC under mismatch, and it was not kept. The unit diodes have a threshold sigma of 4 mV, where the same effect is below 1 %.

The unit diodes are now twenty instances again, and the copy of the CGU replica in ``latch_offset`` is sixteen. ngspice hands an ``m`` on a subcircuit call to the kit's device only because the kit's subcircuit declares it, so another simulator or netlister can drop it without a warning, and one instance draws one mismatch for all twenty units. With the repeated instances ``bias_op`` at tt read a static current of 3.472 uA and ``margin_reference`` at ss_cold a spread of 0.224 over 128 samples (``signoff sim`` of each bench at that corner, schematic), against 3.464 uA and 0.218 in the sign-off run with one instance. Every device after the diodes in the netlist now takes another draw.

Bias current at ff, -40 C and 1.32 V
------------------------------------

At the crossing of ff, -40 C and 1.32 V the bias block draws 4.009 uA at code 3 against the 4 uA of ``bias_static``, as the crossings notes record. Of that, 2.095 uA is IREF and 1.914 uA comes from VDDA, and the largest part of the VDDA current is the margin replica, which carries 24 times the code current into the VBM diode. A trial with a replica of 20 times (``XMARGIN`` of 20 fingers and the replica legs at 19 more units each) gave 3.872 uA in ``bias_op`` at that crossing, the same code-3 margin of 46.9 nA, a VBM droop of 2.3, 1.8 and 3.0 mV in ``margin_in_place`` at tt, ss_cold and ff_hot, and in-place margins of 0.965 to 1.020 for slot 0 and 0.927 to 0.985 for slot 15, each run once on the schematic through ``signoff sim``. The replica of 20 times is now in the design. With the unit diodes merged as described above, ``signoff sim benches/crossings.toml bias_op --corner ff_cold_high`` reads 3.863 uA at that crossing, on the schematic.

Whole-circuit fault decks
-------------------------

The abort deck (``top_abort``) first ran with the step control of ``top`` (``signoff sim benches/top_faults.toml top_abort --corner tt --samples 2``, schematic). Sample 2 stopped with ``Timestep too small`` at 14.09 us, before EN fell, although ``top`` runs the same draw through that time: the deck's later EN edges and its longer end time change the step sequence from the start. The fault decks therefore take the setting that completed every whole-circuit run tried (chgtol 0.1 fC with ``xtrtol`` 7), and they run outside CI through ``make top-faults``.

With IREF open (``top_iref_absent``, ``make top-faults``, schematic, as the start-up fault notes record) every bit was masked in both samples, but the macro drew 81 to 82 uW from VDDA while BIAS_EN was high, about eight times its power with the reference present. No row limits the supply current with IREF open, and the next section gives the cause.

Slice clocks stuck high with IREF open
--------------------------------------

With IREF open, VBC sits 10 to 40 mV above VSSA, and in the first cut BIAS_EN alone switched the bias legs. Once BIAS_EN rose, VBP settled near 0.99 V and VBN near 0.09 V, so every starve device of the delay line was off and each tap's slow node was held only by leakage. The slow node of tap 0 leaked low by about 12 us and left CK0 high, and the later taps followed. Each slice with its clock stuck high kept its second-stage tail on, up to 3 uA, into an input pair whose gates stayed high because DP and DN never discharged, and the VDDA current rose from 0.07 uA to 57 uA. The full mask held only because VBC near VSSA stops every pair. Gating BIAS_EN alone would not have been enough, because with BIAS_EN low the delay line follows DECIDE as a plain inverter chain, and the slices would then decide with no pair current.

The bias block now holds a reference check, described in the bias block notes, which keeps the block's internal enable low while no current flows into IREF, and DECIDE reaches the delay line through a gate in the bias block that the same enable holds low. Without a reference the line is a plain inverter chain whose input stays low, so every slice clock stays low.

.. list-table::
   :header-rows: 1

   * - Figure (schematic, tt, no mismatch)
     - Without the check
     - With the check
   * - Analog power during the screen, IREF open
     - 82.17 uW
     - 0.115 uW
   * - MASK, IREF open
     - 0xFFFF
     - 0xFFFF
   * - Highest slice clock during the screen, IREF open
     - not recorded
     - 1.1 mV
   * - Highest internal enable and DECIDE_GATED during the screen, IREF open
     - not present
     - 15.8 mV and 5.0 mV

Both power and mask figures come from ``signoff sim benches/top_faults.toml top_iref_absent --corner tt --samples 0 -j 1``, on the block without the check and with it. The clock and enable figures come from a copy of the same deck that also saves the slice clocks and the check's nodes and reads their highest value while BIAS_EN is high, and that copy gave the same power and mask. The bench's rows run two mismatch samples, and ``signoff sim`` takes no single sample, so these runs have none.

A copy of the ``top`` deck ended at 12.2 us, with the reference present (schematic, tt, no mismatch), showed the check passing 11.4 ns after BIAS_EN rose at 7.50 us, DECIDE_GATED following the first DECIDE at 11.50 us, CK0 and CK15 rising 4.5 ns and 72.5 ns after DECIDE, and V rising to 1.22 V on all sixteen slices in the first decision.

A first version of the check reset its node to VDDA with a minimum PMOS driven by BIAS_EN. In ``bias_op`` at tt, whose Gear integration the other benches do not use, that fast edge on the node ended the run with ``Timestep too small`` at node ``iref_out`` when BIAS_EN fell. The check now returns to its failing state through the pull-up alone, which takes 0.18 to 0.29 us over the corners, as the bias block notes record.

Whole-circuit step control, third round
---------------------------------------

The sign-off run before this round stopped both ``top`` runs at ss_cold and one of the two split-supply runs at ss_cold, each with a Newton iterate that reached NaN as a latch turned regenerative, as recorded above. The setting that had completed every whole-circuit run tried on the first cut, trapezoidal integration at reltol 1e-4 with the 5 ns limit, ``xtrtol`` 7 and a charge tolerance of 0.1 fC, was then run on the corners as they now stand. Two samples at ss_cold with VDDD 1.32 V, at ff_hot with VDDD 1.08 V and at ss_cold with both supplies at 1.08 V all ran through and read 63 cycles, at 2,036 to 2,262 CPU seconds a run, six at a time on one machine (``signoff sim signoff/mooring_id.toml top --corner ss_cold --at vddd=1.32 --samples 2`` and the same at the other two cases, schematic, before the reference check was added to the bias block). The same setting had taken 3,235 to 3,528 s a run on another machine of the same kind, so settings are compared only on one machine.

``top`` and every whole-circuit fault deck now take that setting, written once in benches/top.py. No cheaper setting was tried in this round, since every cheaper one of the two earlier rounds stopped runs that this one completes. The cases below ran through on the schematic.

.. list-table::
   :header-rows: 1

   * - Case
     - Runs
     - CPU s a run
     - Outcome
   * - ss_cold and ff_hot with both supplies equal, before the reference check (``make equal-supplies``, four at a time beside two other simulations)
     - 4
     - 1,931 to 2,117
     - all complete, 63 cycles
   * - the same with the first form of the reference check, an inverter in place of the NOR gate (doc/equal_supplies.md)
     - 4
     - 2,037 to 2,209
     - all complete, 63 cycles
   * - the six ``top`` runs of the locked rows, with the NOR gate (``.ci/run`` on a fresh clone, beside the rest of the sign-off run)
     - 6
     - 2,769 to 2,958
     - all complete, 63 cycles
   * - ``top_abort`` and ``top_iref_absent`` at tt, no mismatch, with the NOR gate (the same run)
     - 2
     - 1,460 and 507
     - both complete, every row met
   * - ``top_abort`` at tt, no mismatch, before the reference check (``signoff sim signoff/start_up.toml top_abort --corner tt -j 1``)
     - 1
     - 1,022
     - complete, no slice clock high, 76.0 nA idle
   * - ``top_iref_absent`` at tt, no mismatch, with the reference check (``signoff sim benches/top_faults.toml top_iref_absent --corner tt --samples 0 -j 1``, when the deck still stood in that configuration)
     - 1
     - 360
     - complete, MASK 0xFFFF

The reference check adds devices to the bias block ahead of the four cores in the analog top, and the kit draws mismatch in netlist order, so every whole-circuit sample now draws another die than it drew before. Sample 1 read ID 0xD5B5 with MASK 0x2002 at ff_hot with both supplies at 1.32 V before the check and 0x4C54 with MASK 0x2022 after it.

A reference check that followed the supply ramp
-----------------------------------------------

The first form of the reference check made the internal enable with an inverter from the check node. In the sign-off run of that form, ``top`` at tt, sample 1, stopped with ``Timestep too small`` at 1.95 us, while VDDA was still ramping, after 23 CPU seconds. A copy of the run that saved the check's nodes showed the cause. With BIAS_EN low the fingers' switch is open, but the fingers had charged their common source to about 0.3 V, and the check node, pulled up by 25 nA through a stack that is nearly off at low VDDA, lagged the supply at 0.44 V with VDDA at 1.17 V. The inverter therefore held the internal enable high through most of the ramp, with the bias legs and the DECIDE gate open. As VDDA settled the enable began to fall, the keeper turned on and pulled up half of the stack, which lowered the enable further, and that loop regenerated inside a 5 ns step, the pattern that ends in a NaN iterate.

The enable is now a NOR gate of the check node and the inverted BIAS_EN, so BIAS_EN low holds the enable low whatever the check node does, and the keeper's loop can close only while BIAS_EN is high. A copy of the ``top`` deck that stops at 4 us through an ngspice breakpoint, keeping the 70 us run's step sequence, stopped tt sample 1 at 1.95 us with the inverter and ran all six samples of the sign-off run past 4 us with the NOR gate (``signoff sim`` on that copy at tt, ss_cold and ff_hot, two samples each, schematic). With BIAS_EN falling, the enable now drops within 1 ns instead of about 0.2 us, and ``benches/reference_check.sp`` at ff_hot then stopped with a time step too small at that edge until it took the screens' charge tolerance of 0.1 fC.

Ringing on the held VBC in the core screens
-------------------------------------------

Once the held sources drove VBC through the bias block's output resistance, the sign-off run on a fresh clone stopped ``core_flips`` at ss_cold, samples 13 and 24, with ``Timestep too small`` at node ``vbc``, at 10.5 us and 23.5 us, and ``core_flips`` and ``core_unmasked`` failed. The other 94 runs and all 256 ``slice_screen`` runs completed. VBC is now a node behind about 15 kOhm with some 60 fF at ss_cold, a time constant near 1 ns against the 5 ns step limit, and the undamped trapezoidal rule rings on such a node, as it did on the MP and MN switch gates of the screens. Copies of the two stopped screens were run again from the run folders of that sign-off run (schematic).

.. list-table::
   :header-rows: 1

   * - Setting added to the bench's own (trapezoidal, 5 ns, chgtol 0.1 fC)
     - Sample 13, CPU s
     - Sample 24, CPU s
     - Flips, both samples
   * - none
     - stopped at 10.5 us
     - stopped at 23.5 us
     -
   * - 2 ns step limit
     - 130
     - 136
     - 0
   * - Gear integration
     - 135
     - 134
     - 0
   * - damped trapezoidal rule, ``xmu`` 0.4
     - 109
     - 118
     - 0

All three settings gave the same unmasked shares (1 and 0.75). ``core_flips`` takes the damped rule, the cheapest. With it, ``signoff sim signoff/mooring_id.toml core_flips --samples 32 -j 6`` ran all 96 runs of the locked rows through, with no flip and mean unmasked shares of 0.80, 0.80 and 0.73 at tt, ss_cold and ff_hot, in 71 to 120 CPU seconds a run and 8,907 s in all, against 8,994 s for the 96 runs of the sign-off run with the undamped rule.

Wire loads that LVS could not match
-----------------------------------

The slice schematic carried its estimated DP and DN wiring, 1 fF each, as the kit's ``cparasitic`` inside the subcircuit, and core4 carried 3 fF on each shared rail. Once core4 was drawn, the LVS of ``signoff run signoff/core4.toml`` refused those lines as ideal elements that no layout can match. The rail loads were dropped from core4, whose wiring now comes from the extraction. The slice's loads moved into the benches that screen a slice alone (``slice_screen`` and ``slice_decide``), on ``xdut.dp`` and ``xdut.dn``, so that LVS and the extraction of core4 in the main configuration read circuits/ as it is. The extracted DP and DN carry about 15 fF each, of which 1.7 fF lies between them, against the 1 fF estimate, so those benches and ``latch_offset`` loaded each node with 13 fF, and 14 fF once the longer latch tail raised the extracted figure to 16.2 fF, of which 1.9 fF lies between them. With 13 fF ``slice_screen`` at tt gave a ones fraction of 0.551 and a masked fraction of 0.211 over 256 samples, and ``slice_decide`` at tt kept its flip point at -0.84 nA and its margin ratio at 0.961 (``signoff sim`` of each bench, schematic slice). With 14 fF, the 3.2 um tail and Gear integration in ``slice_screen`` the same runs read the same four figures, and ``latch_offset`` at tt an offset sigma of 2.34 nA against a pair difference sigma of 243 nA.

Coupling between the two sides of a pair
----------------------------------------

In the first drawn core the DP and DN tracks ran side by side, and so did OA and OB. The extraction of ``signoff run signoff/core4.toml`` gave 4.1 fF between DP and DN and 21 fF between OA and OB, couplings that the schematic did not have. An empty track now separates the two nets of each shielded pair, which brought them down to 1.6 fF and 7 fF, in the extraction of the same command, for 12 % more area.

The CGU noise copy on the extracted core
----------------------------------------

The first ``core_flips`` run on the extracted core stopped at once with ``unknown subckt`` on the held copy of a CGU that gives the pair's noise. With core4 extracted, the netlist that signoff writes holds the flat core and no ``cgu`` subcircuit any more. ``cgu`` is now a listed cell, and ``core_flips`` names it among its cells.

A rule script that is no sign-off bench
---------------------------------------

``layout/kit_rules.py`` was first run as a command bench of signoff/core4.toml with rows on its two counts. signoff refused its figures, since the command never read the netlist under test, and a sign-off bench must simulate that netlist. The script now runs on the built core in ``make layout-rules``, which ``make test`` calls, and exits non-zero on a violation. The planted layout fault is caught by that target.

The flag net beside the margin bias
-----------------------------------

On the first drawn core ``margin_in_place`` at tt read a VBM droop of 14.7 mV and an in-place margin of 0.868 for slot 15 (plus margin), against 2.3 mV and 0.953 on the schematic. The extraction showed 3.2 fF in each slice between VBM and the resolved-flag net VB, whose Metal2 tracks ran side by side across the slice. VB swings the full supply at every decision, so the sixteen slices put about 60 fC onto the 3.75 pF of VBM while the late slots integrate. VBC and VBM now run between supply tracks in every channel of the slice, which brought that coupling down to 0.19 fF a slice for 5 % more area. The same bench then read a droop of 1.2 mV and 0.920 and 0.952 for slot 15 (``signoff sim signoff/mooring_id.toml margin_in_place --corner tt`` on each layout, extracted core).

Screen power on the drawn core
------------------------------

The first sign-off run with the drawn core (``.ci/run`` on a fresh clone) failed ``screen_power``: 16.998 and 21.391 uW at tt, samples 1 and 2, against 9.08 and 12.10 uW on the schematic core and a limit of 20 uW. Every other row was met. Each decision drew several times the energy that charging the extracted wiring explains.

The cause lies in the second stage of the latch. Its tail conducts from the start of a decision until DP and DN have fallen far enough to release OA and OB, and the CGU discharges DP and DN at about 125 nA each, so every femtofarad on them keeps the tail on for several more nanoseconds. The extraction puts about 15 fF on each where the schematic had 1 fF. A copy of ``core4_decide`` that also averages the power drawn from VDDA and from the clock source, kept outside the project, read 5.45 uW for one core and the bias block that feeds it on the schematic, and 8.68 uW with the extracted core, at tt. Runs of that copy with the extracted capacitors of chosen nets removed gave 6.71 uW without those of DP and DN, 7.88 uW without those of VB, VX and V, 8.07 uW without CK and CKB, 8.19 uW without OA and OB and 8.36 uW without the Q side, so DP and DN carried most of the excess.

Two layout changes were tried, each through ``signoff run signoff/core4.toml`` and the same copy. Empty tracks between DP, DN and their supply shields lowered DP from 15.3 fF to 13.2 fF and the power to 8.27 uW for 21 % more area. A track pitch of 0.63 um in place of 0.42 um gave 7.76 uW for 42 % more area, and both together 7.77 uW. Neither was kept.

The tail device XPT was then lengthened from 1.6 um to 6.4 um, which takes its current with the drain at half the supply from 6.2 uA to 1.6 uA at tt (1.3 uA at ss_cold, 1.7 uA at ff_hot, from an operating point of the device alone). The copy then read 4.85 uW on the schematic core and 7.27 uW on the extracted one, with 3.2 um as a step between at 5.02 and 7.54 uW. ``slice_decide`` and ``latch_offset`` at tt held, and ``core4_decisions`` was met at every corner. A second ``.ci/run`` on a fresh clone with that tail met ``screen_power`` at 14.77 and 15.82 uW, but the weaker regeneration cost elsewhere. The whole-circuit run at ss_cold, sample 2, left Q15 between logic levels at 12.11 us, where the readout refuses a bit, and two of the 256 ``slice_screen`` runs at tt (samples 62 and 238) stopped with a time step too small at node ``vbc``. The tail now has the length between, 3.2 um, which carries 3.17 uA at tt with its drain at half the supply (operating point of the device alone). The longer device makes the slice 1.6 um longer on its axis, which raises the extracted DP and DN to 16.2 fF each and the core's wiring to 1,332 fF, but not the core's area. ``signoff sim signoff/mooring_id.toml top --corner tt,ss_cold --samples 2 -j 4`` on the extracted core read 15.94 and 17.53 uW at tt, and all four runs gave ID_VALID in 63 cycles. ``core_flips`` at ss_cold ran all 32 samples through with no flip and an unmasked share of 0.82 (``signoff sim`` of that bench at that corner, extracted core).

Slice screen stops with the longer tail
---------------------------------------

With the 3.2 um tail, two of the 256 ``slice_screen`` runs at tt (samples 84 and 115) stopped with a time step too small at node ``vbc`` as the latch regenerated, and with the damped rule of ``core_flips`` (``xmu`` 0.4) two others did (samples 8 and 191). A copy of sample 8 that saved the latch nodes showed an ordinary decision up to the stop. At the clock edge the tail's channel charge drove its drain T to -1.26 V for about a nanosecond, since T floats near 0.24 V between decisions, but the run stopped about 80 ns later, as OA rose. ``slice_screen`` now integrates with Gear's method, with which all 256 runs completed, at about 16 % more CPU time (``signoff sim signoff/mooring_id.toml slice_screen --corner tt``, schematic slice).

The next ``.ci/run`` on a fresh clone met ``screen_power`` and every other row outside ``signoff/pending``, and every whole-circuit, ``slice_screen`` and ``core_flips`` run in it completed, as the README's results record.

Slice model delays read as zero
-------------------------------

The slice model first gave its resolve and reset delays as header parameters with time literals as defaults, 60 ns and 10 ns. Icarus Verilog 13 reads such a default as zero, with no warning, while the same literal keeps its value in an override, a localparam or a parameter in the module's body. Every model slice therefore raised V at the rising edge of its clock and lowered it at the falling edge. The model screen did not show it, because it reads Q and V 2 ns before each edge. The defaults are now plain numbers in the 1 ns time unit of the model's files, and in the model of the whole macro, whose delay line takes its defaults the same way, CK15 rises 77 ns after DECIDE and V15 60 ns after CK15.

A pair spread from the slope alone
----------------------------------

``model_hd`` first took the spread of the pair difference as the square root of two times the root sum of squares of one device's terms, each the kit's sigma times the slope of the current at the drawn device. With a threshold gain of 4.62 nA/mV and a threshold sigma of 27.9 mV that gave 184 nA at tt, against 242 nA from ``latch_offset`` over 32 samples. The length term of the 130 nm device was 9.9 nA and the width term -8.8 nA, too small to explain the gap. The pair runs in weak inversion, where the current is exponential in the threshold, and a threshold draw of 0.71 in the log of the current makes the current log-normal, with a mean and a sigma above those of the slope. A trial deck of 2,048 pair devices with the kit's mismatch at tt, kept outside the project, read a mean current of 225 nA against 181 nA for the drawn device, a sigma of 0.710 in the log, and a sigma of 238 nA over 1,024 pair differences.

``model_hd`` now sweeps the threshold of a mismatch-free copy over six sigma either side and averages the current over the normal draw. That gives 160 nA a device in place of 129 nA, and 227 nA for the pair, 5 % under the trial and 6 % under ``latch_offset``. The model first drew the difference from a normal of that sigma, whose density at zero is lower than that of the log-normal difference. Counted without noise, 18 % of the trial's pair differences lie within the code-3 margin of the offset, against 12.5 % of the normal, and the model masked 13.8 % of its bits with its noise and gave a mean Hamming distance of 7.92 bits. Each model die now draws the two devices of every pair apart, the threshold through the swept current and the current factor, width and length together as one normal share of the current (8.1 % at tt). In a run of the bench at tt on its own, the model then masked 19.2 % of its bits, 39.8 % of its ID bits read one, and the mean Hamming distance was 7.69 bits.

Latch offset bisection read too early
-------------------------------------

The parameter extraction first read each bisection decision 144 ns after the clock edge, as ``latch_offset`` does. Two of the first four ``slice_screen`` samples at tt then printed no offset, because every step was left unresolved. ``latch_offset`` biases its sinks from a mismatch-free replica at the design's I_C, while the extraction biases them at the draw's own held VBC, and a die whose bias block sets a low VBC discharges DP and DN more slowly. In sample 1 (held VBC 0.383 V) DP crossed 0.6 V 123 ns after the edge and V rose after 187 ns. The decisions are now read 400 ns after the edge, inside the 495 ns of a screen's high phase, with a step limit of 1 ns. The first 253 complete samples of the whole screen at tt then printed an offset each (``signoff sim signoff/mooring_id.toml slice_screen --corner tt``, schematic slice). The three samples that did not were started while the parameter script and its deck were being edited, and printed a parameter of the older script. In the sign-off run of a fresh clone on 2026-12-27 all 256 printed one.

Drift taken from the slope of the pair
--------------------------------------

``model_params`` first scaled the typical dI by the change, from typical to the corner, in the current difference that a 1 mV gate difference gives a mismatch-free pair, and took what was left as the drift that a threshold difference does not explain. In 32 samples at each of ss_cold and ff_hot (``signoff sim signoff/mooring_id.toml model_params --corner ss_cold,ff_hot --samples 32``, schematic slice) that read up to 3.01 Im, in draws whose larger device carries 400 to 700 nA. A second form scaled the log ratio of the pair currents by the change in gm/I, as the weak-inversion law has it. A mismatch-free pair with a gate difference of 1, 20, 40 and 60 mV gave a change of its log ratio from typical to ss_cold of 1.305, 1.280, 1.251 and 1.224 times, so at those currents the devices have left weak inversion and a pure threshold difference already leaves a residue under either form. Each device's typical current is now matched on the gate sweep of a mismatch-free device at typical, and the threshold shift so found is carried to the corner's sweep, which leaves nothing for a pure threshold difference at any current. In a second run of the same command, 60 of whose 64 samples completed, the row then read at most 0.92 Im at ss_cold and 0.45 Im at ff_hot. It is still missed at ss_cold and stands open, as the slice model notes explain. The four samples that did not complete were started while the parameter script was being edited.

Screen power that followed the pair current
-------------------------------------------

A whole-circuit run at tt on the second die of seed 34 (``signoff sim signoff/mooring_id.toml top --corner tt --seed 34 --samples 2``, extracted core) drew 20.08 uW, over the 20 uW limit, while the two draws of CI read 15.65 and 19.44 uW. The second-stage tail XPT, opened by the inverted slice clock, conducted from the start of each decision until DP and DN had fallen far enough to release OA and OB. Only the pair's own current discharges those nodes through about 16 fF of extracted wiring and the latch gates, so a slice's decision energy went as 1/I of its weaker pair device, and minimum-area devices in weak inversion spread widely from die to die. The share row ``slice_screen_energy`` showed it over the 256 draws of ``slice_screen``: samples 1 to 6 at tt read 7.06 to 25.18 pJ against the 21 pJ share, and sample 3, whose pair carries 69.9 nA on average, was over it.

Energy of one decision of a slice alone on the schematic, at tt, with a pair current of 461, 177, 80.7 and 35.5 nA, for each trial tail:

.. list-table::
   :header-rows: 1

   * - Tail
     - 461 nA
     - 177 nA
     - 80.7 nA
     - 35.5 nA
   * - opened by the slice clock (the landed latch)
     - 0.247 pJ
     - 0.477 pJ
     - 0.901 pJ
     - 1.64 pJ
   * - gated by DP and DN in series with the clock device
     - 0.162 pJ
     - 0.263 pJ
     - 0.444 pJ
     - 0.632 pJ
   * - opened by VB, with an 8 um bleeder opened by DP or DN
     - 0.150 pJ
     - 0.182 pJ
     - 0.245 pJ
     - 0.215 pJ
   * - opened by VB, with 2 um devices gated by DP and DN
     - 0.144 pJ
     - 0.199 pJ
     - 0.297 pJ
     - 0.190 pJ
   * - opened by VB, with 1 um devices gated by DP and DN
     - 0.155 pJ
     - 0.235 pJ
     - 0.373 pJ
     - 0.348 pJ

The 2 um devices resolved too slowly on a copy of ``core4_decide`` (150, 160 and 150 ns at tt, ss_cold and ff_hot, against 114, 107 and 121 ns for the landed latch), while 1 um gave 130, 138 and 128 ns. The tail now opens in two steps. XPEA and XPEB, 1 um long and gated by DP and DN, conduct once either node has fallen a PMOS threshold below VDDA, and XPT joins when the flag net VB falls after the decision. The inverter that made the tail clock is gone. In the same copy of ``core4_decide`` the four slices and the bias block drew 6.06 pJ a decision against 7.30 pJ for the landed latch. XPEB sits beside the DN trunk in the drawn core, mirrored from XPEA, so that both nodes carry the same gate load, and DP's extracted wiring went from 20.34 fF in the first placement to 19.39 fF.

The share assumes that a slice on the schematic charges 0.21 pJ a decision less than the drawn one, from 6.04 pJ on the extracted core against 5.19 pJ on the schematic in that copy, for four slices. With the new latch ``slice_screen`` at tt read 3.49 to 12.72 pJ over 255 complete draws, a ones fraction of 0.553, a masked fraction of 0.216, and no disagreement with the model (``signoff sim signoff/mooring_id.toml slice_screen --corner tt``, schematic slice), and 3.50 to 12.64 pJ with 0.457 and 0.199 over all 256 draws of ``--seed 2``. Sample 88 at tt stopped with a time step too small at node vbc 6.56 us into its screen, in that run and in the sign-off run alike, so the rows that read every draw were not judged. A copy of that run with a largest step of 2 ns completed at 5.09 pJ, while the damping factor xmu, which Gear's method does not use, changed nothing. ``slice_screen`` now takes the 2 ns limit. With it all 256 draws at tt completed, reading 3.49 to 12.72 pJ, a ones fraction of 0.551, a masked fraction of 0.215 and no disagreement with the model, and all 256 of ``--seed 2`` read 3.50 to 12.64 pJ, 0.457 and 0.199 (``signoff sim signoff/mooring_id.toml slice_screen --corner tt``, schematic slice). The 256 screens took 3,700 CPU seconds, against 3,768 s for the 255 screens of the sign-off run before at the 5 ns limit, so the limit costs no measurable time. The two dies of seed 34 drew 11.57 and 12.19 uW as whole circuits at tt (the command of ``make screen-power-draw`` on the deck at reltol 1e-4, extracted core), where the second had drawn 20.08 uW, and CI's two draws at tt read 11.49 and 11.90 uW in the same way.

The planted fault ``latch_minimum_fingers`` read 5.35 nA over CI's 32 draws of ``model_params`` at tt, against 6.48 nA on the landed latch. Over 128 draws it read 6.82 nA on the new latch against 6.87 nA on the landed one, so the fault's figure did not move, and the smaller figure in CI comes from which dies were drawn.

Time step too small after BIAS_EN rises
---------------------------------------

The first whole-circuit run of the new latch at ss_cold stopped with a time step too small 13 ns after BIAS_EN rose. In the reference check's NOR gate the BIAS_EN device sat below the long device on VDDA, and as its gate fell it kicked the node between them to -1.44 V while the check node still held the long device off. The two devices now sit the other way round, BIAS_EN's on VDDA, which keeps the node between them above VSSA. The instance order is unchanged, so the mismatch draws of the other devices are too. Both of CI's draws at ss_cold then gave ID_VALID in 63 cycles (``signoff sim signoff/mooring_id.toml top --corner ss_cold --samples 2``, extracted core).

A measure that no row reads
---------------------------

``slice_screen`` measured when DP and DN first fell through half the supply and printed the skew between them, which no row reads. In sample 173 with the new latch DP fell only to 0.976 V, the measure found no crossing, and signoff counted the run as failed. The measures were removed.

Sign-off run past CI's time limit
---------------------------------

The sign-off run of the commit that added ``slice_screen_energy`` did not end within CI's 120 minutes. The run before it took 6,331 s on 8 cores and 49,480 ngspice CPU seconds, so its CPU time over the cores came within 3 % of its wall time, and the run is bound by the CPU time of all its runs rather than by its longest one. The six whole-circuit runs of ``top`` took 21,961 of those CPU seconds and ``core_flips`` 15,460. The same decks ran 30 to 50 % longer on the machine this time, and ``delay_taps`` at tt alone took 26.6 CPU seconds against 20.5 s on the day of that run.

``top`` and ``core_flips`` now integrate with reltol 1e-3 in place of 1e-4, and keep the charge tolerance of 0.1 fC. Earlier trials of 1e-3 on another netlist had stopped two of four whole-circuit runs at tt with a time step too small 6 to 10 ns after BIAS_EN rose, where the reference check's NOR gate switches. With that gate mended as above, every run of the comparison below completed. Each pair of runs took the same draw on the extracted core, with five to eight runs at a time on the machine. The runs at reltol 1e-3 at ss_cold and ff_hot are those of the sign-off run of a fresh clone, and the others were made with ``signoff sim``.

.. list-table::
   :header-rows: 1

   * - Run
     - reltol 1e-4
     - reltol 1e-3
   * - ``top`` at tt, seed 34, sample 1
     - ID 0x86B4, MASK 0x0042, 63 cycles, 11.566 uW, 3,948 CPU s
     - ID 0x86B4, MASK 0x0042, 63 cycles, 11.603 uW, 1,601 CPU s
   * - ``top`` at tt, seed 34, sample 2
     - ID 0xE864, MASK 0x1500, 63 cycles, 12.191 uW, 4,103 CPU s
     - ID 0xE864, MASK 0x1500, 63 cycles, 12.232 uW, 1,579 CPU s
   * - ``top`` at tt, CI's sample 1
     - ID 0x8233, MASK 0x6040, 63 cycles, 11.490 uW, 3,631 CPU s
     - ID 0x8233, MASK 0x6040, 63 cycles, 11.520 uW, 1,151 CPU s
   * - ``top`` at tt, CI's sample 2
     - ID 0x30A3, MASK 0x4008, 63 cycles, 11.897 uW, 4,025 CPU s
     - ID 0x30A3, MASK 0x4008, 63 cycles, 11.937 uW, 1,312 CPU s
   * - ``top`` at ss_cold, CI's samples 1 and 2
     - IDs 0x8233 and 0x30A3, MASKs 0x6000 and 0x4608, 63 cycles, 8.50 and 7.79 uW, 5,004 and 5,227 CPU s
     - the same IDs, MASKs and cycles, 8.504 and 7.789 uW, 1,798 and 1,786 CPU s
   * - ``top`` at ff_hot, CI's samples 1 and 2
     - IDs 0x8211 and 0x30A3, MASKs 0x6062 and 0x400C, 63 cycles, 20.740 and 23.165 uW, 3,623 and 3,939 CPU s
     - the same IDs, MASKs and cycles, 20.881 and 23.309 uW, 1,716 and 1,779 CPU s
   * - ``core_flips`` at ss_cold and ff_hot, CI's first four draws each
     - no flip, unmasked shares 0.75 to 1, resolve 73.0 to 176.7 ns, 110 to 182 CPU s a run
     - the same flips and unmasked shares, resolve times within 0.92 %, 52 to 64 CPU s a run

The other whole-circuit decks, ``top_abort``, ``top_iref_absent`` and ``top_restart``, keep 1e-4.

Idle current drawn by the simulator's shunts
--------------------------------------------

With the tail opened by DP and DN, ``top_abort`` at tt read an idle VDDA current of 100.07 nA after the abort, over its limit of 100 nA, against 98.55 nA with the clocked tail (``signoff sim signoff/start_up.toml top_abort --corner tt``, extracted core). The sign-off options set rshunt to 10 GOhm, which ties every node to ground, the internal gate node of each compact-model device among them. XPEA and XPEB hold their gates at VDDA between decisions, and the clock inverter that they replace had one such node at VDDA, so each slice gained 0.12 nA of shunt current. Without the shunt the latch alone draws 0.757 nA between decisions at tt, against 0.763 nA for the clocked latch with its clock inverter (operating point at 27 C).

A transient of the idle macro at tt, with BIAS_EN, DECIDE, MP and MN low and TRIMQ at code 3, drew 92.3 nA from VDDA with the 10 GOhm shunt, 27.0 nA with 1 TOhm and 26.4 nA with none, so the shunt had carried about two thirds of the figure. ``top_abort`` and ``top_restart`` now raise the shunt to 1 TOhm, and ``top_abort`` then read 34.67 nA, with every slice clock low after the abort (the same command). The shunt of every other bench is unchanged.

Slices left unresolved at ss_cold
---------------------------------

The second seed of ``core_flips`` with the tail opened by DP and DN (``signoff sim signoff/mooring_id.toml core_flips --corner ss_cold,ff_hot --seed 2 --samples 32``, extracted core) stopped on sample 26 at ss_cold, where the readout found that V0 never rose. DP and DN of that slice had fallen only to 0.70 and 0.58 V at the end of each high phase, at reltol 1e-3 and 1e-4 alike, so its pair carried about 25 to 30 nA. The enable devices conduct only once DP or DN is a PMOS threshold below VDDA, and at 1.08 V and -40 C that is about where the input devices XNIA and XNIB turn off, so such a slice does not resolve within the high phase, and its bit is masked at that corner.

With the readout below, 7 of the 32 dies at ss_cold left a slice unresolved in 8 to 24 of its decisions, 112 decisions in all, and the unmasked share was 0.797. The clocked tail, run on the same seed with the same readout, left 2 dies unresolved in 32 decisions with an unmasked share of 0.813, and slice 0 of its sample 1 missed its first decision, which the earlier readout would also have refused. The netlists differ, so the two runs drew different dies. No die flipped a bit at either corner in either run, and ff_hot left no decision unresolved.

The readout now counts the decisions that each screen at the corner leaves unresolved, and prints slice 0's resolve time only where it resolves within its first high phase.

A copy of the ss_cold deck that ``signoff sim signoff/mooring_id.toml slice_decide`` writes shows where each latch stops resolving (schematic slice, no mismatch, 17 fF on DP and DN for both latches, the copy not committed). Both pair gates were lowered by the same step below VBC, with a 2 nA imbalance. The pair current is that of a copy of a pair device at the same gate with 0.8 V on its drain, and the time is from the clock's rise to V's rise through half the supply.

.. list-table::
   :header-rows: 1

   * - Current of each pair device
     - Tail opened by DP and DN
     - Clocked tail
   * - 157 nA (no step)
     - 137.6 ns
     - 122.7 ns
   * - 55.2 nA
     - 364.6 ns
     - 325.6 ns
   * - 45.9 nA
     - 432.6 ns
     - 386.0 ns
   * - 41.9 nA
     - 471.2 ns
     - not run
   * - 38.2 nA
     - unresolved
     - 457.9 ns
   * - 34.8 nA
     - not run
     - 499.0 ns
   * - 31.7 nA
     - unresolved
     - unresolved

A slice therefore stays unresolved at ss_cold once each of its pair devices carries less than about 41 nA, against about 35 nA with the clocked tail. The slice drew 0.11 pJ from VDDA in the decision of the 55.2 nA pair, against 1.11 pJ with the clocked tail. Enable devices 0.5 um long in place of 1 um resolved the 55.2 nA pair in 349.6 ns, so their length is not what sets the limit. The second stage is released only when DP or DN has fallen to about 0.42 V at 1.08 V and -40 C, and the time to get there goes as the node's capacitance over the pair's current. The weak slices stay masked at that corner, as the architecture provides, and the item stays in ``signoff/pending``.

A planted fault that the new latch passes
-----------------------------------------

The planted fault ``margin_drain_switch`` moves each margin leg's switch from its source to its drain path. With the clocked tail ``decide_margin`` caught it. With the tail opened by DP and DN the faulted slice read margin ratios of 0.867, 0.867 and 0.820 at tt, ss_cold and ff_hot in ``slice_decide``, inside the row's 0.8 to 1.25, against 0.961, 0.961 and 0.914 without the fault (sign-off run of a fresh clone, schematic slice). On the clocked tail the faulted slice read 0.844, 0.867 and 0.773, and the slice without the fault 0.961, 1.008 and 0.914 (``signoff sim signoff/mooring_id.toml slice_decide``, schematic slice), so the row caught the fault only at ff_hot, by one step of the bisection (3/64 of a leg current).

With the switch in the drain path the node between it and the mirror device is charged to about 0.93 V during precharge. Once DP has fallen below it the switch leaves saturation and the node follows DP down, to 0.34 V by the decision at tt, so part of the leg's current removes that node's own charge rather than DP's. That charge is nearly the same for either latch, while the tail opened by DP and DN decides later (V rose 117 ns after the clock at tt with the plus margin and no imbalance, against 100 ns, in copies of each latch's own tt deck of ``slice_decide``, where the clocked tail's bench still had 14 fF on DP and DN, so part of the delay is the bench load), and the gates of XPEA and XPEB add to DP and DN. The lost charge is therefore a smaller share of the margin, and at ff_hot the faulted figure lies one bisection step above the row's 0.8 where it lay one step below. The fault stays in the configuration as a listed miss, and the row's limits stand.
