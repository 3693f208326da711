======================================================
Closed loop: schedule and the replica's polarity check
======================================================

Failures
--------

1. With the reference step at 30 ns and the polarity check from 90 ns, the
   tt run failed its own measurement: the main ring settled 23 ns after the
   step, which left 18 cycles of hold before the check moved the reference,
   against the 20 the lock figure needs. The run already took over 40 CPU
   minutes at tt and timed out at ff after 60 minutes.
2. With the check moved into the hold, as fixed reference steps of 500 ps at
   44 and 68 ns, the ss run stopped: the first step left the replica 20 ps
   from the reference, inside the 50 ps that the check needs to judge a
   decision.

Causes
------

1. The main ring's settling is set by the injection strength, which is
   smallest at tt (A = 0.41 rad against 0.66 at ss), so tt settles slowest.
   The polarity check had its own 50 ns after the hold.
2. While it acquires, the replica's code swings by the proportional gain of
   the acquisition filter, and its divided clock wanders up to a whole half
   period early and late at ss (some 350 ps at tt). From an unknown point of
   that limit cycle no fixed step can be sure to land it early or late.

Fixes
-----

1. Each reference step of the check is two output periods exactly. The
   pulses then hit the main ring at the same phase, so it holds its lock
   through the check, and its phase is read against the reference less the
   steps. The check runs inside the hold, and the run ends at 94 ns instead
   of 140 to 154 ns. At ss the main ring's phase moved by 0.3 ps at the
   steps.
2. Every decision of bbpd A from the step on, and the code over every span
   of 4 cycles that stays early or late by 50 ps or more, are judged against
   the replica's actual phase error, with the logic's latency of 6 cycles
   from a decision to the code. The bench fails unless it sees at least one
   early and one late span. The steps stay, to push the replica further each
   way. The check is tested on a bang-bang loop closed in cycles, with its
   decisions swapped and with its code path inverted
   (``tests/test_loop.py``).
