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
own peak. At ff both detuned runs lose their step with the trapezoidal rule
and are run again with Gear's rule (``doc/notes/inject_ff_time_step.rst``).
The run above the ring gave a width of 28.29 ps at the ring, a largest
correction of 15.05 degrees and a free-running 3.992 GHz under Gear's rule,
against 4.003 GHz with the trapezoidal rule. The run below had not finished
when this note was written, so the table has no A at ff.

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

A scales with the width. At ss, with ``Rwidth`` and ``Rcentre`` cut from
15k and 7.5k to 12.5k and 6.25k on a copy of the netlist, the width at the
ring fell from 40.41 to 37.25 ps and A from 0.818 to 0.760 rad, where the
ratio of widths predicts 0.754 (``inject_ss_narrow``, schematic, same band
and code). On that basis 0.55 rad at tt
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
