==============================
Loop operating point and steps
==============================

Failure
-------

The first deck of the whole IP on transistors stopped before its first time
point: ngspice's operating point ended with NaN on every node, after gmin and
source stepping. With ``itl1=500 gminsteps=50`` it converged, but the
transient then stopped with "Timestep too small" within the first reference
cycles, at nodes that moved from run to run (``refp``, a bias node, a pulse
generator node).

Cause
-----

Two causes were separated by runs of the same deck. The operating point of
two rings, two dividers and four StrongARM latches held at their metastable
balance has no well-conditioned solution. The time step collapse came from
the 5 ps maximum step: the same deck ran through with a 2 ps or 1 ps step,
and the CPU time per simulated nanosecond did not change, because the edges
of the IP and not the maximum step set the step size.

Fix
---

The loop deck starts from power-up, with every node at zero (``uic``), the
supply ramped over 1 ns, and a 3 fC charge kick into one node of each ring at
1.5 ns that stands in for the noise that starts a real ring. A 0.1 V initial
imbalance served at tt but was lost in the supply ramp at ss. The maximum step is 2 ps. The
reference's breakpoints lie on the 1 ps grid, so the 45 degree step is 32 ps.
