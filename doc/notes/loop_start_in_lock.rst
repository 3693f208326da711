==============================
Loop transistor run in lock
==============================

Failure
-------

The transistor run pulled in from the logic's load, so its phase was still
moving when the 45 degree step came, and a correction of the wrong sign
passed. The first run started in lock (``/work/runs/loop_try1_tt``, tt,
schematic) then stopped on two faults of its own before it printed its
figures.

1. bbpd A's polarity could not be judged: 1 early and 41 late decisions
   cleared the margins. The replica's ``ckl`` rose at 0.57 ns and then not
   until 5.2 ns, so the check's first delays, at the reference's rising
   edges 1 to 3 (4.7 to 9.7 ns), fell where ``ckl`` had no cycle to
   compare. Later the replica sat some 980 ps from the reference, within
   the margin of half a ``ckl`` period, where no decision is judged.
2. The main divider showed 6 miscounts. The logic holds it in reset until
   some 10 ``ckl`` cycles after ``ckl`` starts, and ``ckword`` first rose at
   24.3 ns, which the count, started after the check, covered.

Read again from the same run's waveforms with the polarity judgement left
out, the run gave a pre-step drift of 0.46 ps a cycle, a jump read back to
the first pulse of -32.3 ps, a correction of 28.4 ps (1.06 of the first
period's jump), ``lock_ns`` 24.0 and ``step_error_pct`` 7.6 (5.3 on the
phase step, 7.6 on the code step).

Causes and fixes
----------------

The preset codes now reach the rings from reset, injection is on from the
start, and the reference's first rising edge is placed where the main
ring's pulse lands on its lock phase at the loaded codes. The lock phase
comes from the characterisation's correction curve at the detune of the
loaded main code, and the ring's edges from a third top run that starts
from the levels the loop run starts from. At ss the second top run's own
start is not settled (its main ring still sped up by 3,300 ppm across its
last 3 ns), so an earlier placement from that start found no regular
edges near 2 ns.

The polarity check's delays now add up to nothing: 0.5 ns at the
reference's rising edges 4, 6 and 8, and -0.75 ns at edges 10 and 11, so
the replica ends where it started and holds each of four offsets a quarter
of a ``ckl`` period apart for at least two cycles. Decisions are judged
only where ``ckl`` runs a regular cycle. The divider is counted from 5
periods after the step, as before.

The tt run left the main ring 56.0 ps behind the reference at its pulses
before the step, against the 49.9 ps that the curve gives at the loaded
detune (-0.098 of the lock range), so the first periods still closed on
their lock phase by about 1.5 ps a cycle. The model therefore runs at the
detune read from the run's own pulse phase (-0.004 there).
