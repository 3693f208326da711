==========================
Loop step read at its edge
==========================

Failure
-------

The ss run of the two-run loop bench printed ``lock_ns`` = 13.04 and a
step jump of -4.79 ps for a 32 ps step. Its ``lock.csv`` shows the jump
in full (-43.8 to -54.2 ps at tt, 9.5 to -8.8 to -28.4 ps at ss), one
period earlier than the bench took the step to be.

Cause
-----

The main ring's phase is read against the reference edges less the
polarity check's delays (2.5 ns in all), but the lock time, the jump and
the response were taken from the step's own time, 22 ns, on that shifted
time axis. The first period after the step was therefore counted before
it, and the lock time was 2.5 ns short.

Fix
---

The step's time is taken back by the check's delays before it, as the
edges are (``unshifted_time``). On the same ss run this gives ``lock_ns`` =
15.54, a jump of -28.77 ps and a correction of 28.38 ps.
