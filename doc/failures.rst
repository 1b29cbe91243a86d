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

With Gear integration, 3 of 112 ``slice_screen`` samples stopped with ``Timestep too small`` at node ``vbc`` while a latch regenerated. A larger ``gmin`` did not help in every case. Trapezoidal integration (with a 1 TOhm shunt on every node) ran all 64 samples of the next trial, so the configuration uses it for every bench.

Noise samples that set the time step
------------------------------------

The pair noise was first injected as a random current that changed every 8 ns. Its breakpoints set the time step everywhere, and a ``core_flips`` run took about 150 s. The integrator sees only the average of the noise over one decision, so each decision now gets one random value, changed during precharge, whose size is the pair noise from ``.noise`` integrated up to the bandwidth of a 31 ns integration. A run then took about 88 s.

A wire resistor that the sign-off tool cannot read
--------------------------------------------------

The first bias block joined the IREF pin to the replica through the kit's ``Rparasitic``, which the sign-off tool does not know as a device. An ideal element may not join two blocks either, so the IREF pin is now the replica's gate and drain, and the analog top takes that net as VBC.

A margin judged against its nominal value
-----------------------------------------

``slice_decide`` first compared the effective margin with the nominal 25 nA and placed its known cases at multiples of it. The CGU and margin devices carry 1.4 to 1.8 times their nominal currents at the slice's drain voltage, because of drain-induced barrier lowering, and at ff_hot the ratio came out at 1.52 with two known cases on the wrong side. The bench now reads the injected current from a copy of a margin leg at the same bias and judges the effective margin against it, which is what the review finding on the margin switch concerns.
