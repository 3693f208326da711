Model bench: injection run at ff
================================

Failure
-------

The model bench's injection run (the ring injected by the pulse generator
from the reference buffer) stopped at ff with "Timestep too small" at
2.77 ns, ngspice naming ``inj_en``, some 1.8 ns after the supply ramp and
long before the injection is enabled. The deck already carries the loop
bench's cure for the same symptom (``chgtol=1e-16``, ``xmu=0.45``,
``itl4=100``). The injection bench's own deck fails at ff in the same way
(``doc/notes/inject_ff_time_step.rst``). An earlier ff run of the model bench,
with 22 pulses and so a later stop time, had run through.

What was tried
--------------

The first 5 ns of the failing deck were run twice: with Gear's rule at the
same 2 ps maximum step, and with the trapezoidal rule at a 1 ps maximum step.
Both reached 5 ns.

Fix
---

The bench runs the injection deck with the trapezoidal rule and, only when
its log reports "Timestep too small", runs it again with Gear's rule at the
same step. The bench prints ``inject_gear = 1`` when it did. The cause of the
collapse is not found; Gear's rule damps the ring's waveforms slightly more
than the trapezoidal rule, and the correction curve at ff carries that
difference.
