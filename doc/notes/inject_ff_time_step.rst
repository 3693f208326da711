=====================================================
Injection run: time-step collapse at ff and at 5 ps
=====================================================

Failure
-------

The pulse-injection run (``benches/inject.py``) of the main ring alone ran at
tt and ss with a 2 ps maximum step, but at ff both of its decks stopped with
"Timestep too small", ngspice naming the divider's reset net ``div_rst``, 1 to
3 ns after the reset was released. With a 5 ps maximum step the same deck
stopped at tt as well. The loop deck needed the same 2 ps step, because 5 ps
lost convergence at the reference edges.

What was tried
--------------

- The loop deck's solver options (``method=trap xmu=0.45 chgtol=1e-16
  itl4=100``), which cured the loop's own failure at ff: the stop moved but
  stayed.
- 2 fF on ``div_rst`` and the other control nets: no change.

Cause
-----

The deck holds very stiff nodes, each a small resistance into a few
femtofarads of gate: the reference legs behind their 50 ohm sources (about
0.1 ps) and every control net behind its 1 kohm driver. The trapezoidal rule
does not damp such a node once the step is far above its time constant, so a
breakpoint of the reference's PWL or a kick through a gate's overlap
capacitance leaves an error that changes sign at every step. The truncation
test then cuts the step until it collapses. The node that ngspice names is
not the one at fault. With ``div_rst`` driven through 1 ohm, so that it can
no longer ring, the 5 ps deck at tt stopped at the first reference edge
(1.02 ns) and still named ``div_rst``. With 100 fF on each reference leg, so
that the legs' time constant reached 5 ps, the same deck ran through every
reference edge and stopped at a divider edge at 8.47 ns instead. The deck
that had stopped at ff at 6.9 ns with 2 ps steps ran 20 ns once the pulse
generator no longer had its starved delay nodes, which were such nodes too.

Fix
---

The deck uses second-order Gear integration, which damps a stiff node
within a step, with ``chgtol=1e-16`` and ``itl4=100`` kept from the loop deck
and ``xmu`` dropped, since it applies to the trapezoidal rule alone. The
maximum step is 5 ps, a fiftieth of the output period. The 5 ps deck at tt
that had stopped at 4.92 ns ran to its 24 ns end, and both injection runs
then ran to their ends at tt, ss and ff.

The larger step did not cut the time of these runs. The bench took 20.5
CPU minutes at tt, against 13.4 for the former deck with 2 ps trapezoidal
steps, but on a ring with more devices and a busier machine, so the two are
not a like-for-like comparison. On one 24 ns deck at tt the step stayed
below the limit for most of each ring cycle, set by the truncation error at
the ring's edges.

The loop deck takes the same settings: ``.option method=gear maxord=2
chgtol=1e-16 itl4=100`` and a 5 ps maximum step. The lock range and the
injection strength from 5 ps and 1 ps steps are compared in the README.
