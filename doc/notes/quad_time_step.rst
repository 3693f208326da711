=============================
Quadrature bench time step
=============================

Failure
-------

The transient of the main ring aborted with "Timestep too small" at the bias
cell's enable inverter output (``xbias.enb``) under some seeds, at 0.6 to
7 ns. The node is static, a microvolt above ground, with ``en`` held at
``vdd``.

Cause
-----

Not found. The collapse moves with the integration settings: a seed that
fails under one set usually finishes under another.

Fix
---

The deck is tried under five settings in turn: trapezoidal with a 1 Gohm
shunt on every node (under a nanoampere from any node), trapezoidal alone,
the shunt with a 4 ps maximum step, damped trapezoidal (``xmu=0.45``) and
Gear. At tt seven runs needed a second setting. Seed ``topaz`` at tt failed
under all five in its frequency run, so it is listed as not measured and the
bench fails. The enable inverter's output node in the bias cell is the place
to look for the cause.
