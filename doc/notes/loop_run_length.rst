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

Run on the present cells
------------------------

The tt run with 28 cycles after the step on the present ring and bias
(``signoff sim signoff/hawq.toml loop --corner tt`` on the merged cells,
before the truncation factor of ``loop_truncation_tolerance.rst``) again
gave no ``lock_ns``. The main ring's error after the step fell by ratios
of 0.55 to 0.8 a cycle, and the phase moved by 0.76 ps from 43.5 ns to
53.5 ns (114.08 to 114.84 ps). From 55 ns it moved by 2.8 ps more to
117.7 ps, while the ring's mean period over the reference cycle rose
from 250.42 ps to 250.50 ps, some 0.03%. One LSB of the main ring's DAC
is 1.44 MHz at tt, 0.036%, and with an injection strength of 0.44 rad it
moves the locked phase by some 1.6 ps, so the move is most likely one
step of the main code as it follows the replica's. The run does not save
the codes, so this was not confirmed. No held span of 10 cycles after
the band was entered drifted by less than 1 ps, and the run took 65.75
CPU minutes.

The ff run of the same branch, with the trapezoidal rule and ``trtol`` 1,
ran its whole 79 ns without losing its step, took 79.22 CPU minutes and
gave no ``lock_ns`` either. After the step its error fell by a ratio of
about 0.9 a cycle, and from 49.5 ns to the end the phase crept by
0.13 to 0.17 ps a cycle (82.95 to 84.79 ps), with the ring's period
steady at 250.27 ps. At ff the preset band is 7 and the logic's reset band
is 8, so the switches of bank bits 0 to 2 are closed until the load and
open after it, and their nodes start from the supply rather than from the
levels of the top run. Their recovery (``loop_bank_settling.rst``) is a
possible cause of the creep at ff, although from above the supply those
nodes came down within a few cycles in the top runs. At tt (band 12)
bit 2 changes in the same way. Neither cause was separated by a run of
its own.

With the bank's open nodes held at the outputs' level
------------------------------------------------------

After the bank change (``ring_bank_settling.rst``) the open nodes settle
within a nanosecond of a band change, and the tt run no longer crept. The
main ring settled from the step at ratios of 0.70 to 0.80 a cycle,
locked 25.04 ns after it, and drifted by 0.70 ps over the held cycles.
Both codes stayed at the settling run's end code (610) over the held
cycles, as the run's activity file shows.
The transistor run took 24.3 CPU minutes and the whole bench 33.0.
