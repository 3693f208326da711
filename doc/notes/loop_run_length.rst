=====================
Loop run length at tt
=====================

Failure
-------

The tt run with 22 reference cycles after the step gave no ``lock_ns``:
the main ring's phase entered the 2 ps band 21 ns after the step, which
left 10 held cycles where the rule needs 11. The phase was still 40 ps
from its final value when the step came, and after it the error fell by
a ratio of about 0.8 a cycle (-54.2, -43.9, -34.5, -27.5, -21.6 ps), so
the injection corrected some 20% of the error at each pulse. Over the last
7 cycles the phase still crept by 0.9 ps.

Cause
-----

The main ring's injection strength is lowest at tt (A = 0.44 rad against
0.66 at ss), and its pull-in from power-up, which starts when the logic
loads the preset some 9 ns into the run, was not over by the step at
22 ns.

Fix
---

The run holds 28 cycles after the step, 12 ns more. The bench has not
been run at any corner with that length yet, so it has no ``lock_ns`` at
tt.
