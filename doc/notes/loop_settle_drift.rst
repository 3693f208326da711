===================================
Loop settling run under a drift
===================================

Failure
-------

The settling run now has a behavioural main ring locked by its fitted
injection curve, and both rings slow together by 4 LSB of their DAC between
reference cycles 400 and 1600 of its 2000, at a maximum step of 2 ps. With
the logic's tracking gains of the time (Kp 2^-5 LSB, Ki 2^-14 LSB a cycle)
the tt run of the bench (``signoff sim signoff/hawq.toml loop --corner tt
--out /work/runs/loop_try1_tt``, behavioural rings, RTL) fails it.
``track`` rose 0.27 us after reset and fell once, the replica's code then
swung 71.2 LSB from the code that holds it on 4 GHz, and the main code's
following error reached 6.5 LSB. The replica's offset at bbpd A never held
within 10 ps for the last 200 cycles. The behavioural main ring stayed in
lock throughout (its pulse phase spanned 33 ps).

Cause
-----

The preset codes leave the replica 0.2 to 0.3 LSB from the code that holds
it on the reference, some 0.1 ps a cycle of drift at bbpd A. The integral
moves 2^-14 LSB a cycle, so it needs thousands of cycles to take up that
error and cannot follow a drift of 4 LSB over 1200 cycles at all. The
replica's decisions stay one-sided until the logic's slip rule (256 equal
decisions) drops ``track`` and returns to acquisition gains, which swing
the code by tens of LSB. The main code follows the integral, so it moves
with that swing.

Fix
---

Open. The tracking gains sized for the ring's noise and a drift of several
LSB (Kp near 2^-3 to 2^-1 LSB, an integral that can slew 4 LSB within 1200
cycles, at least 2^-8 LSB a cycle) and slips judged on window counts come
with the logic. The run's verdict then judges the same figures.

How the run judges
------------------

The run reads, at every reference edge, the replica's offset from the
state of its divided oscillator, the main ring's pulse phase from its
stand-in's state, and both codes at mid period. From the first rise of
``track`` it fails on any fall of ``track``, on either code more than 3 LSB
from the code that holds its ring on 4 GHz under the drift at that cycle
(the main code's distance is its following error), and on a pulse phase
that spans more than half an output period, a slip. The stand-in applies
each pulse's correction at the phase held just before its window, and a
test runs it against the model's pulse map to within 0.02 ps.
