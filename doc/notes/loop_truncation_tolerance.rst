=================================
Loop run: truncation error factor
=================================

Failure
-------

The two-run loop bench took 41 to 48 CPU minutes a corner, and its
transistor run alone some 33 minutes at ss and 39 minutes at tt for 66 ns.
The tt run of that bench stored 58437 time points over 67 ns, an average
step of 1.15 ps under a 2 ps maximum step. The top runs, which hold the
same IP without the logic, stepped at 1.7 ps on average.

Cause
-----

ngspice lowers the truncation error factor ``trtol`` from 7 to 1 for the
whole circuit as soon as the circuit holds an XSPICE device, and prints
"Reducing trtol to 1 for xspice 'A' devices". The loop run holds the
logic's bridges and its cosimulation, so the truncation test cut every
step of the analog blocks by the same factor. The top runs and the
model's tuning decks have no such devices and keep 7.

Measurements
------------

Both runs below start from the same top run at tt (band 12, code 467 on
both rings) and stop at 12 ns, with the trapezoidal rule and a 2 ps
maximum step. They are schematic runs of the transistor deck.

.. list-table::
   :header-rows: 1

   * - Figure
     - ``trtol`` 1
     - ``trtol`` 7
   * - CPU time (min)
     - 5.56
     - 3.33
   * - Time points
     - 8874
     - 6244
   * - Main ring period before the preset load (ps)
     - 316.37
     - 316.34

The ring's period moved by 0.01%, against 0.17% between a 2 ps and a
5 ps maximum step (``loop_time_step.rst``). After 36 periods the main
ring's edge at 11.97 ns came 1.3 ps earlier with ``trtol`` 7, and the
replica's divided clock gave the same edges within 1 ps.

Fix
---

The loop run sets ``xtrtol`` to 7 in its control section, so that it steps
under the same truncation test as the top runs that set its codes and
levels. The settling run, whose rings are behavioural, keeps the default.
