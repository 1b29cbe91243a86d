Design failures
===============

Each entry records a failure met while the first cut was built, its cause and its fix.

Decisions that depend on the simulator's time step
--------------------------------------------------

The imbalance at which a slice flips was found by bisection on a slice with no mismatch. With the time step left to ngspice (a 20 ns print step), the flip point came out anywhere from -9 nA to +73 nA, depending on the solver options. With a 2 ns step limit it settled at -0.4 nA at zero margin and -23.0 nA with the plus margin on, for print steps from 0.2 ns to 1 ns. A 50 ns limit kept the zero-margin point but moved the plus-margin point to -30.9 nA.

The cause is the truncation error of large steps while DP and DN ramp and the second stage regenerates, which is not symmetric between the two sides. Every bench that takes a decision from the latch therefore runs with a maximum step of 2 ns. Breakpoints every 2 ns through the decision window alone were tried as a cheaper fix, but they made ngspice take more steps than the plain 2 ns limit.

A balanced pair that never resolves
-----------------------------------

In the first ``slice_decide`` bench the bisection also counted an unresolved decision as an error, and the first step of the search, at exactly zero imbalance with no mismatch, left the latch metastable for the whole 500 ns phase. That is the expected behaviour of a balanced latch, and the screen masks such a bit. The bench now checks resolution only in the known cases at 0.5 and 1.5 times the margin, where every decision must resolve.

A measure window taken from other measures
------------------------------------------

The ``top`` deck first averaged the supply current between two measured BIAS_EN edges in netlist ``.meas`` lines, which ngspice refuses (``Undefined parameter``). The power measure now runs in the control section, where the edges are vectors.
