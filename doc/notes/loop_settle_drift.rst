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

The logic's tracking gains sized for the ring's noise (Kp 4 LSB, Ki 2^-7
LSB a cycle) and its slips judged on window counts, merged from the logic,
pass the run at every corner (``/work/runs/loop_try7_C``, behavioural rings
fitted at the corner, RTL). The table below gives its figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``track`` from reset (us), falls after
     - 0.271, 0
     - 0.271, 0
     - 0.271, 0
   * - Replica's mean code from its target, worst (LSB)
     - 0.94
     - 0.84
     - 0.93
   * - Main code's following error, worst and mean (LSB)
     - 2.86, -1.67
     - 2.46, -1.35
     - 1.56, -0.51
   * - Replica's offset at bbpd A, peak and rms (ps)
     - 27.4, 12.4
     - 26.8, 12.1
     - 29.0, 13.2
   * - Main ring's pulse phase, span (ps)
     - 7.1
     - 2.3
     - 7.9
   * - CPU time (minutes)
     - 3.87
     - 3.81
     - 3.75

The main code lags the drift by 1.4 to 1.7 LSB on average at tt and ss.
While the drift runs, the replica's decisions lean to one side, so part of
its code's motion is the proportional step of 4 LSB rather than the
integral, which the main code follows. The worst following error, 2.86 LSB
at tt, leaves little of the 3 LSB margin.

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
