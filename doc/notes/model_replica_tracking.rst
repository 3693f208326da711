Replica loop against the replica's own noise
============================================

Failure
-------

With the ring noise fitted at tt (a timing random walk of about 3.7 ps rms
each reference period for a free-running ring), the model's replica loop in
the logic's tracking gains (a proportional step of 2^-5 LSB and an integral
step of 2^-14 LSB a period) did not hold the replica: over 2^17 periods its
divided clock wandered up to 8.9 ns from the reference, several reference
periods, so bbpd A's decisions slipped through every phase.

Cause
-----

One LSB of the base code moves the ring by 1.29 MHz at 4 GHz, 0.65 ps a
reference period, so the proportional step corrects 0.02 ps a period, two
orders below the replica's own random walk. Transistor runs do not show it,
because ngspice's devices are silent in transient.

Runs
----

Offline runs of the model on the parameters of the tt model bench run,
outside the bench, with the replica placed on an integer boundary of its
code (the worst case for the main ring's code steps):

.. list-table:: Replica wander against the proportional step
   :header-rows: 1

   * - Proportional step (LSB)
     - Largest wander of the replica (ps)
     - Jitter of the main ring from code steps (ps rms)
   * - 2^-5 (the logic's tracking gain)
     - 8881
     - 1.11
   * - 2^-2
     - 282
     - 1.15
   * - 1
     - 125
     - 1.03

Status
------

Fixed. The logic's tracking gains are now 4 LSB proportional and 2^-7 LSB
integral a period, and the model's ``Logic`` defaults carry them. Run
outside the model bench on the fitted noise and DAC gain of each corner
(``base_model_tt``, ``base_model_ss`` and ``base_model_ff``) with a sine
correction curve, the model holds the replica within 41, 143 and 40 ps at
tt, ss and ff over 2^17 periods, with code-step jitter of 0.72, 0.27 and
0.89 ps rms at the integer boundary. The model bench itself has not been
rerun with these gains (``doc/notes/logic_replica_walk_gains.rst``).
