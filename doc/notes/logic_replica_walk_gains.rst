==========================================
Replica loop gains under the replica's walk
==========================================

Failure
-------

The tracking gains of 2^-5 LSB proportional and 2^-14 LSB integral a cycle
corrected about 0.02 ps a reference period, while the fitted replica walks
2.85 ps a period at tt and 6.13 ps at ss (bias cell unfiltered). Such a loop
is slew-limited and loses lock under its own noise. The first gains sized
from the linearised loop also fell short. With a proportional step of 2 LSB
and an integral step of 2^-8 LSB, the logic bench at three times the walk
of ss (18.4 ps a period) locked and held with ring seeds 7919 and 101
(178 to 220 ps rms, worst 873 ps), but with ring seed 202 its replica did
not lock within 15,600 cycles and ``track`` fell twice in 40,000 cycles
(235 ps rms, worst 999 ps against a slip at 1000 ps).

Cause
-----

A bang-bang loop holds a walk of sigma_w a period to about
sigma_w^2 / (1.6 K_p), so the error grows with the square of the walk. At
three times the walk of ss a step of 2 LSB (1.32 ps a period) leaves an
error whose tail reaches half a ``ckl`` period, where the window count slips
by one. The closed form without latency also read too little error at the
larger steps, 8.9 ps at ss for 4 LSB where the bench measured 21.6 ps,
because the decision takes 6 periods to reach the replica's code and the loop
gain is then near the limit that the delay sets.

Fix
---

The tracking step is 4 LSB and the integral step 2^-7 LSB a cycle, the
acquisition gains 8 LSB and 1/4 LSB. The figures are linearised with the
latency and the integral in ``tests/logic/loop_gains.py`` and listed in
``doc/logic.rst``. The logic bench (run ``logic_final2``, ring seed 7919,
RTL) gives 21.4 ps rms at the fitted walk of ss and 103.0 ps rms, worst
543 ps, at three times it, with no fall of ``lock`` or ``track`` in 40,000
cycles each. Trial runs with
ring seeds 7919 and 202 gave 98 and 99 ps rms and worst 445 and 483 ps at
three times the walk. The model, run outside its bench on the fitted noise
and DAC gain of each corner with a sine correction curve, holds the replica
within 41, 143 and 40 ps at tt, ss and ff over 2^17 periods.

Status
------

Fixed for the replica's loop. The bandwidth under the fitted walk is 21 to
30 MHz, far above the 1 MHz that the specification names, and falls to
about 2 MHz at ss at three times the walk. With the bias filter in place
the walk falls to about a third and the bandwidth rises further, which only
the latency bounds.
