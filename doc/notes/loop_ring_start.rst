===============
Loop ring start
===============

Failure
-------

The loop deck started both rings with a 3 fC current kick into a node of
each ring at 1.5 ns. That is a source on a node inside the IP, which no
bench may place. A 0.1 V initial imbalance had been lost in the 1 ns supply
ramp at ss.

Cause
-----

Both rings are symmetric, so without an imbalance they sit at their
metastable point. A slow supply ramp lets the latch loads equalise the
halves before the tails carry current.

Fix
---

The supply ramps up in 50 ps, and the I half of each ring starts from an
initial condition of 0.2 V (scaled with the supply) on one output against
zero on the other, as a power-up mismatch would start it. The rings ran at
their reset band within the first nanosecond at tt. The IP's reset is
released at 0.5 ns, and the replica's divider, held by ``rst_rep`` until
then, clocks the logic from there on.
