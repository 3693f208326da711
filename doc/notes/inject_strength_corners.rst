===================================
Injection strength across corners
===================================

Failure
-------

With the resistor-timed pulse generator the injection strength A leaves the
0.35 to 0.75 rad that the deskew plan holds it to (DR-1) at ss, and it stays
below the 0.55 rad that the jitter budget assumes at tt. The figures below
come from the injection bench at 2 ps steps (schematic). The width, peak and
delay are those of the pulse at the ring's injection input, read at half its
own peak. The ff run had not finished when these figures were taken, since
both of its detuned runs lose their step with the trapezoidal rule and are
run again with Gear's rule (``doc/notes/inject_ff_time_step.rst``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Run
     - ``inject_tt_codes``
     - ``inject_ss``
     - ``inject_ff``
   * - Free-running frequency (GHz)
     - 4.145
     - 4.028
     - no figure
   * - Injection strength A (rad)
     - 0.428
     - 0.818
     - no figure
   * - Lock range either way (%)
     - 0.851
     - 1.627
     - no figure
   * - Pulse width at the ring (ps)
     - 32.97
     - 40.41
     - no figure
   * - A for each ps of width (rad/ps)
     - 0.0130
     - 0.0202
     - no figure

Cause
-----

A follows the charge of one pulse against the charge that the ring swings.
The ring alone gives about 1.6 times the A for each picosecond of width at ss
that it gives at tt, and the generator's width is 1.22 times wider at ss than
at tt in the ``refpulse`` bench (38.5 against 31.4 ps), so the two add up.
The starved generator was almost flat (32.5, 31.0 and 33.2 ps at tt, ss and
ff with the bias cell, ``refpulse --quick``), which is why the model bench
found A inside the window with it (0.426, 0.646 and 0.416 rad), but its width
left the 25 to 40 ps window at two crossings
(``doc/notes/pulsegen_width_crossings.rst``).

What would bring A inside
-------------------------

The figures below assume that A scales with the width at each corner, which
was not checked by a run at a second width. On that basis 0.55 rad at tt
needs about 42.4 ps at the ring, beyond the 40 ps allowed, so the width
alone cannot reach it on the present injection devices. A of at most 0.75 at
ss needs at most 37.1 ps at the ring there. For 0.55 at tt with A inside the
window at ss, the width at ss must be at most 0.87 of that at tt, while this
generator gives 1.22 and the starved one 0.95. No pulse height was tried.

The change that fits is in two parts, neither made here. The ring's
injection source (``Ninj_source_*`` in ``cells/ring.sp``, 68 fins) grows to
88 fins, so the present 33 ps at tt gives 0.55 rad. The pulse generator is
then reworked so that its width at the ring is at most 28.6 ps at ss, while
25 to 40 ps holds at every crossing. The least width at ff follows once the
ff run gives its A.

Second attempt: the injection device
------------------------------------

With the bank's open nodes held at the outputs' level, the model bench's
injection run (``inject_run`` in ``benches/model.py``) gave A = 0.446,
0.905 and 0.344 rad at tt, ss and ff on the tail-copy source. At ss the
pulses then left 0.20 UI of the ring's cycle unsampled, so the fit failed
and neither the model bench nor the loop bench gave figures there. The same
run was repeated on copies of the netlist with the injection device
changed, from a script outside the repository, with the ring tuned again
where the change moved its frequency.

.. list-table::
   :header-rows: 1

   * - Injection device
     - A at tt (rad)
     - A at ss (rad)
     - A at ff (rad)
     - ss against ff
   * - Tail copy of 68 fins on ``vt``, switch of 12 fins (as built)
     - 0.446
     - 0.905
     - 0.344
     - 2.63
   * - The same, switch of 6 fins
     - 0.313
     - 0.623
     - 0.240
     - 2.60
   * - The same, switch of 4 fins
     - 0.245
     - 0.480
     - 0.189
     - 2.54
   * - The same, switch of 24 fins
     - 0.603
     - 1.293
     - 0.468
     - 2.76
   * - Resistor of 12 kohm times ``rscale``, switch of 24 fins
     - 0.340
     - 0.646
     - 0.292
     - 2.21
   * - Resistor of 24 kohm times ``rscale``, switch of 24 fins
     - 0.188
     - 0.348
     - 0.165
     - 2.11

The switch limits the tail copy's current at every corner, so its size sets
A, and A at ss grows faster than linearly with it. The spread from ff to ss
is about 2.6 whatever the switch. A resistor in place of the tail copy
narrows it to about 2.2, since its current falls with ``rscale`` where the
pulse's RC part grows. It also takes 272 fins of gate off ``vt``, where
every pulse kicked the tails of both stages, and degenerates the switch, so
the four sources match without copies (DR-17). The window of 0.35 to
0.75 rad needs a spread of at most 2.14. The spread falls as the resistor
grows, but at 24 kohm A is below 0.35 at every corner, and near the
resistance that brings ff to 0.35 it is about 2.2. The ring now carries 11 kohm, which the loop bench's
characterisation measured at A = 0.367, 0.707 and 0.315 rad at tt, ss and
ff (``signoff sim signoff/hawq.toml loop --corner C``). ss is inside the
window and its injection run fits again. ff is 10% below 0.35 and tt below
the 0.55 of the jitter budget. What is left of the spread comes from the
ring, which takes about 1.6 times the phase for the same charge at ss as
at tt, and from the width, which is 1.23 times that at tt at ss. A pulse
generator that holds its width at the corners as well as at the crossings
would bring the spread to about 1.5.
