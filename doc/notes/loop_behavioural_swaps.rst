=====================================
Loop swaps from behavioural stand-ins
=====================================

Failure
-------

The closed loop was first run at tt with every analog block replaced by a
stand-in from ``behav/`` (a quadrature oscillator written as two coupled state
equations, and XSPICE gates and bridges for the small cells) and the real
logic in ``d_cosim``. It locked, and the replica's polarity check passed.
Swapping in ``bias`` kept the loop locked. Swapping in ``outbuf`` next
stopped the run after 0.6 to 1.6 ns with "Timestep too small" at an
internal node of the buffer, and so did each later cumulative swap (``div8``,
``bbpd``, ``refbuf``, ``pulsegen``). Swapped alone, ``refbuf`` stopped at
2.0 ns; ``refbuf`` with ``pulsegen``, and ``refbuf`` with ``bbpd``, ran their
10 ns; all three together stopped at 3.7 ns.

Cause
-----

Each failing run had a transistor cell switching next to XSPICE event
bridges of a stand-in. The same cells ran cleanly on their own, beside a lone
bridge, and beside the logic's bridges (the transistor ``refbuf`` driving the
cosimulated logic ran 60 ns without a fault). Hysteresis on the stand-ins'
bridges, longer bridge delays, ``minbreak`` and gear integration did not
help, so the fault lies in ngspice's event handling between analog and
digital nodes of the stand-ins, not in the cells.

Fix
---

The stand-ins stay as the record of the first closed loop. The swaps were
finished on transistors: every block was put in together once the ring
existed, with the logic as the only event-driven part, whose bridges had run
cleanly beside the transistor cells.
