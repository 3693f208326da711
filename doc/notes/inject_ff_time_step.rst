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

The ff failure went with the former pulse generator. Its replacement, whose
width comes from a resistor into gate load, has no starved nodes, and the
same 2 ps deck at ff ran 20 ns where the former one had stopped at 6.9 ns.
The ring also starts from an initial imbalance of its I half with the supply
already up, in place of a current kick into ``ip``, so no source touches a
node inside the IP.

Second-order Gear integration damps a stiff node within a step, and with it
the 5 ps deck at tt that had stopped at 4.92 ns ran to its 24 ns end. Both
injection runs then ran to their ends at tt, ss and ff. The check against
1 ps failed, however. The run above f_out/8 at tt (band 12, code 594, ten
pulses) gave a free-running frequency of 3.9998 GHz with 1 ps steps and
3.9685 GHz with 5 ps Gear steps, a shift of 0.78%, as large as the lock
range itself. Its largest correction of one pulse was 13.95 degrees with
1 ps and 18.00 degrees with 5 ps. Gear's damping at 50 steps a period
therefore slows the ring and overstates the injection, and a 5 ps step
does not serve these decks.

The deck keeps the trapezoidal rule with ``xmu=0.45 chgtol=1e-16 itl4=100``
and a 2 ps maximum step. The injection strengths recorded with 5 ps Gear
steps are overstated and were taken again at 2 ps.

Second failure at ff
--------------------

The first full runs at 2 ps (``signoff sim signoff/hawq.toml inject --corner
ff``, schematic) stopped with "Timestep too small" at 20.54 ns in the run
above the ring and at 27.69 ns in the run below, ngspice again naming
``div_rst``. In the run above the ring the stop fell 5 ps after ``pck``
rose, so at the decision of bbpd B. The waveform of the other run was not
examined. The former generator's deck stops at ff after 1.05 ns, at
``inj_en``.

Each of the variants below ran the deck above the ring to 23 ns at ff.

.. list-table::
   :header-rows: 1

   * - Variant
     - Result
   * - ``div_rst`` and ``inj_en`` driven by two kit inverters in place of 1 kohm
     - stopped at 20.54 ns, naming the driver's inner node
   * - Gear's rule, second order, 2 ps
     - ran to 23 ns
   * - bbpd B's outputs loaded by 0.62 fF each, ``ckwordb`` by its wire load
     - ran to 23 ns

The detector's outputs were left open in this deck, while in the IP ``dec``
drives a logic pin (0.62 fF at ff in the loop bench). The deck now loads
both outputs with a logic pin. That is not the cure, however. The full run
with these loads stopped again at 20.54 ns. The loaded variant above most
likely passed only because its shorter run changes the steps that ngspice
takes. The cause in bbpd B was not found.

Each run of the bench that loses its step with the trapezoidal rule is now
run again with Gear's rule (second order) at the same 2 ps maximum step, as
the model bench does, and the bench prints the number of such runs as
``gear_runs``. Gear's damping at 5 ps moved the ring by 0.78%, and at 2 ps
it was not checked against the trapezoidal rule or 1 ps, so figures with
``gear_runs`` above zero carry that uncertainty.
