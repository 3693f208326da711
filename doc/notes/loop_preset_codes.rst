=======================
Loop preset code search
=======================

Failure
-------

The first closed loop on transistors ran with both rings at 3.75 GHz instead
of 4.0 GHz. The main ring, 6% off, never locked, and the replica's bang-bang
loop, whose reach is far below 6%, swung with the beat.

Cause
-----

The preset code came from a straight line through two codes of the chosen
band, each measured over a short window after a band or code step. The ring's
frequency is concave in the base code (3.54, 4.22 and 4.85 GHz at codes 0,
512 and 1023 in band 10 at tt), so the line extrapolated below its first code
missed by 5%. The first window of a run also caught the ring in an overtone
near 12 GHz, where it starts for about 1.5 ns after power-up.

Fix
---

Every tuning run begins with an unmeasured 4 ns start-up segment. The code is
read from a quadratic through codes 0, 512 and 1023 of the band, then
confirmed on its own and corrected by a secant step until the ring lies within
0.1% of the target. The same run then locked: the main ring ran at 4.00002 GHz.
