=====================================
Loop decks: reference pads, 2 ps step
=====================================

Failure
-------

The top run (both rings in the top netlist, codes held by the bench,
injection off) stopped with "Timestep too small" in seven of eight
variants of its deck at tt with a 5 ps maximum step, between 1.16 and
8.0 ns, ngspice naming ``refp`` in six and the bias cell's enable node in
one. A 30 fF load on each reference leg left the stop at 1.16 ns, and a
100 fF load moved it to 4.15 ns. At ff the deck stopped at ``refp`` at
1.06 ns with a 2 ps step as well.

The same top deck with a 2 ps step ran its 30 ns at tt. With a 5 ps step
both rings ran at 3998.58 MHz over 5 to 7 ns, and with a 2 ps step at
3991.70 MHz, 0.17% slower, at band 12 and code 592.

Cause
-----

Each reference leg is driven through 50 ohm into the gates of the
reference buffer alone, a node with a time constant of some 50 fs. The
trapezoidal rule, even damped by ``xmu=0.45``, lost its step there. The
5 ps step also shortened the rings' period, so the loop deck and the
tuning decks of the model, which step at 2 ps, disagreed on the code that
puts a ring on 4 GHz by some 5 LSB at tt.

Fix
---

Each reference leg carries 100 fF of pad and package, which gives it a
5 ps time constant and leaves the 50 ps edges as they were. The top run
and the loop run step at 2 ps at most, as the model's decks do. At ff the
first top run still lost its step at the first reference edge (1.064 ns,
also with a 0.5 ps print step), and with Gear's rule it ran on. Where the
trapezoidal top run loses its step, the bench therefore runs both top runs
and the loop run of that corner with Gear's rule, and prints
``integration_gear = 1``. The comparison against a 1 ps step
(``make loop-fine``) was not run.
