Design failures
===============

Each entry records a failure met while the first cut was built, its cause and its fix.

Decisions that depend on the simulator's time step
--------------------------------------------------

The imbalance at which a slice flips was found by bisection on a slice with no mismatch. With the time step left to ngspice (a 20 ns print step), the flip point came out anywhere from -9 nA to +73 nA, depending on the solver options. With a 2 ns step limit it settled at -0.4 nA at zero margin and -23.0 nA with the plus margin on, for print steps from 0.2 ns to 1 ns. A 50 ns limit kept the zero-margin point but moved the plus-margin point to -30.9 nA.

The cause is the truncation error of large steps while DP and DN ramp and the second stage regenerates, which is not symmetric between the two sides. The ``slice_decide`` bench, which measures the margin itself, therefore runs with a maximum step of 2 ns. The screening benches (``slice_screen``, ``core_flips`` and ``top``) run with 5 ns, where the error was about 3 nA, a tenth of the margin, so it can only move bits that the screen masks anyway. Breakpoints every 2 ns through the decision window alone were tried as a cheaper fix, but they made ngspice take more steps than the plain 2 ns limit.

A balanced pair that never resolves
-----------------------------------

In the first ``slice_decide`` bench the bisection also counted an unresolved decision as an error, and the first step of the search, at exactly zero imbalance with no mismatch, left the latch metastable for the whole 500 ns phase. That is the expected behaviour of a balanced latch, and the screen masks such a bit. The bench now checks resolution only in the known cases at 0.5 and 1.5 times the margin, where every decision must resolve.

A measure window taken from other measures
------------------------------------------

The ``top`` deck first averaged the supply current between two measured BIAS_EN edges in netlist ``.meas`` lines, which ngspice refuses (``Undefined parameter``). The power measure now runs in the control section, where the edges are vectors.

Time step too small at the reference node
-----------------------------------------

With Gear integration, 3 of 112 ``slice_screen`` samples stopped with ``Timestep too small`` at node ``vbc`` while a latch regenerated. Trapezoidal integration with a 1 TOhm shunt on every node ran all 64 samples of the next trial, but a run of all 256 samples at typical stopped 3 of them in the same way, 20 to 130 ns into a decision. A 10 GOhm shunt, a damped trapezoidal rule (``xmu`` 0.45), looser ``vntol`` and ``abstol``, and Gear integration at a relative tolerance of 1e-4 each moved the stops to other samples, 1 to 8 of 256 each time.

The stopped runs had taken a full 5 ns step into the start of regeneration and could not converge from the point they reached, whatever the next step. The truncation-error control had not shortened the step ahead of regeneration because ngspice's default charge tolerance, 10 fC, is larger than the gate charge of every device in a slice, so errors on device charges never counted. ``slice_screen`` sets ``chgtol`` to 0.1 fC, and all 256 samples then ran, each taking about 1.5 times the CPU time it took before. The same setting doubled the CPU time of a ``core_flips`` run and took a ``top`` run past 70 minutes, so those two benches keep the default. With the default, 27 ``core_flips`` samples at typical ran through, but in the full sign-off run 7 of the 32 ``core_flips`` runs at ss_cold stopped in the same way, while with 0.1 fC all 32 had run in a trial. Those rows stay open until the charge tolerance is set for ``core_flips`` too.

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
