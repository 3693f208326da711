==================================
Loop polarity check and pulse gaps
==================================

Failure
-------

The first ss run of the two-run loop bench placed the polarity check's
reference delays (1 ns, 0.5 ns and 1 ns) 6, 10 and 14 cycles after the
45 degree step. Each delay moved the main ring's mean phase by 6 to 9 ps
(106.6 to 98.1 ps, 100.1 to 94.6 ps and 95.2 to 89.4 ps), and it took 4 to
6 cycles to return. The phase never held 10 cycles within 2 ps of its final
value, so the run gave no ``lock_ns``. The main divider also gave two
edges in the 3 ns reference period of a delay, which the count judged a
miscount.

Cause
-----

A delay of the reference is a gap in the pulses. Over it the main ring runs
at its free-running frequency, which at ss was some 0.8% above the
reference's eighth harmonic, so it came back out of phase by that error
times the gap. A whole number of output periods keeps the pulses' phase,
not the ring's.

Fix
---

The delays now come before the step, 2, 4 and 6 reference edges after the
first, while the main ring pulls in from power-up, and the step follows at
24 ns. bbpd A's decisions are judged from the logic's reset on, and the main
divider is counted only after the step.
