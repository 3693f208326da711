==========================
Loop capacitor bank levels
==========================

Failure
-------

In the tt run of the two-run loop bench the main ring's mean phase was
still moving by 0.5 to 1 ps a cycle 23 cycles after the step, and the
replica's divided clock ``ckl``, which nothing injects, slowed from a
period of 2002.5 ps to 2007 ps and came back over the 70 ns of the run.
Its code did not move by more than the tracking gains allow.

Cause
-----

An open switch of the ring's capacitor bank leaves its node on the bank's
1 Mohm to the supply, some 18 ns at tt for the largest capacitor. The loop
deck started every node at zero, so the open nodes began near the outputs'
common mode and spent the whole run charging towards their level of about
0.96 of the supply. A ring deck with the same start (band 12, code 592, tt)
moved from 4000.8 to 3998.3 MHz and back to 3998.9 MHz over 47 ns while
those nodes charged. Started with its outputs at their common mode and the
open nodes at 0.96 of the supply, the same deck stayed within 0.4 MHz from
5 ns to 29 ns.

Fix
---

The loop run starts from the levels of a top run of both rings in the top
netlist (``loop_replica_tuning.rst``): every ring output at its common mode,
every bank node, and the bias nodes of the bias cell and of both rings. Its
supplies are on from the start, because a 50 ps ramp under those levels
restarted the bias cell at ss, and so is the enable of the bias cell, whose
first 100 ps low did the same. The supplies carry initial conditions at
their level as well: with ``uic`` every capacitor to the supply started
from a supply at zero, and at ss the first step under the supply kicked the
bias cell's ``pg`` from 0.43 to above 0.9 V and restarted the cell. The I halves are pushed 0.1 V apart to start
the rings, and the bank nodes on those outputs are pushed with them so that
their capacitors hold the levels read.

The top run that gives the levels starts its bank nodes 50 mV above the
supply. From there the open switches clamp them down to their level within
a few cycles, while from below they climb through 1 Mohm. At tt both rings
then held their frequency within 22 ppm over the last 3 ns of the run.
