=============================
Quadrature bench time step
=============================

Failure
-------

The transient of the main ring aborted with "Timestep too small" at the bias
cell's enable inverter output (``xbias.enb``), in the tuning run at zero
mismatch and under one of the 20 seeds, at 3.8 ns and 7.0 ns. The node is
static, with ``en`` held at ``vdd``.

Cause
-----

Not found. A charge tolerance of 1e-16 with ``xmu=0.45`` did not help under
the seed, and Gear integration finished at twice the CPU time.

Fix
---

The deck sets ``rshunt=1e9``, a 1 Gohm shunt from every node to ground. It
draws under a nanoampere from any node, against microamperes in the bias
cell and hundreds of microamperes in the ring, and every run finished.
