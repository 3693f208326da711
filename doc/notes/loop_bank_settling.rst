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

Both the top run and the loop run start every ring output at its common
mode and every bank node at its level, from initial conditions. The I
halves are pushed 0.1 V apart to start the rings, and the bank nodes on
those outputs are pushed with them so that their capacitors hold the
levels read. The levels are those at the end of the top run, which starts
from 0.647 (outputs) and 0.965 (bank nodes) of the supply.
