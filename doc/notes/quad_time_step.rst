=============================
Quadrature bench time step
=============================

Failure
-------

The transient of the main ring aborted with "Timestep too small" at the bias
cell's enable inverter output (``xbias.enb``) under some seeds at tt, at 0.6
to 7 ns. The node is static, a microvolt above ground, with ``en`` held at
``vdd``. At ff the zero-mismatch tuning deck aborted at 0.3 to 0.7 ns under
all five settings then tried, each at a 4 or 5 ps maximum step, at
``xbias.enb`` and once at ``pbias``, so the bench gave no figure there.

Cause
-----

Not found. The collapse moves with the integration settings and goes away
at a smaller maximum step. A deck that failed at 5 ps ran its whole length
at 2 ps.

Fix
---

Each deck runs first with trapezoidal integration, a 1 Gohm shunt on every
node (under a nanoampere from any node) and a 5 ps maximum step. A run that
loses its time step is repeated at a 2 ps maximum step, then at 2 ps with
damped trapezoidal integration (``xmu=0.45``) and ``chgtol=1e-16``, then at
2 ps with Gear. Only a run that fails under all four counts as a simulator
failure, and for a seed that is a miss (``doc/notes/quad_missed_seeds.rst``).
The bench names each retried run and its step in the seed's comment line.

In the schematic runs ``/work/runs/quad_ff`` and ``/work/runs/quad_ff_moved``
every deck at ff (46 and 51) lost its step at 5 ps and finished at 2 ps, the
tuning decks included. At tt 7 of 53 decks in ``/work/runs/quad_tt`` needed
2 ps, and at ss none in ``/work/runs/quad_ss_moved``. The enable
inverter's output node in the bias cell is still the place to look for the
cause.
