======================================
Loop polarity check at bbpd A's inputs
======================================

Failure
-------

The replica's polarity check timed the divided clock ``ckl`` against the
unbuffered reference at the IP's pins. bbpd A is clocked by the buffered
``ref``, which comes 35 to 64 ps later over the corners, so a decision could
be judged against an offset of the wrong sign. The check also judged the
replica's code over spans of 4 cycles. Once the logic starts in tracking
gains, the code moves by a fraction of an LSB over such a span and dithers
between neighbouring codes, so the span judgement can no longer decide.

Cause
-----

The check read the reference where the bench makes it, not where the
detector samples it, and it relied on the large code steps of the
acquisition gains.

Fix
---

The check now finds the rising crossing of ``ckl`` and ``cklb``, the two
inputs of bbpd A, and the crossing of ``ref`` through half the supply, the
detector's clock. Every decision after the phase step whose offset lies more
than 10 ps from zero and from half a ``ckl`` period is judged, and at least
2 of each sign must be seen. To make sure of both signs whatever the
replica's phase, the reference is delayed by 1 ns, a further 0.5 ns and a
further 1 ns during the transistor run. Each delay is a whole number of
output periods, so the main ring keeps its lock, and the four offsets of the
replica lie a quarter and a half of a ``ckl`` period apart. The logic's sign
is shown by the settling run, whose replica settles only with the right one.
