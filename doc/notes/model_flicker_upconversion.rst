Model: flicker upconversion and the shared bias
===============================================

Failure
-------

The model bench gave a 1/f³ corner of 22 Hz at tt and 0.01 ps of flicker
jitter from the ring's devices, and put the bias cell at 4.89 ps of the
5.48 ps of random jitter (run ``base_model_tt``, model estimate). A test
asserted that a differential ISF cancels flicker.

Cause
-----

The noise of each stage was one lumped differential current, half the
difference of the currents into ``ip`` and ``in``, weighted by the stage's
differential ISF. Its cycle mean, which sets the flicker that moves the
frequency, cancels by construction, since the ISF changes sign every half
period while the lumped level repeats. A current that enters both sides of
a stage together, as a tail's or the bias cell's does, has no differential
part at all, so its frequency modulation through the common-mode ISF was
lost. The bias cell, one source for both stages, was added per stage in
power. The ISF came from 12 kicks of one sign.

Fix
---

Each device's noise current now enters each ring node with its own sign,
read from ``.noise`` into the held nodes and their sums, and its effective
ISF keeps its DC term. The ISFs of ``ip`` and ``qp`` come from 48 kicks of
both signs through capacitors, and the two signs agree within 3.6 to 6.1%
over the corners. The bias cell is one frequency-modulation path, its noise
at ``nbias`` and ``pbias`` through the ring's measured frequency gains of
those pins.

A known resistor noise on ``nbias``, read through the ISFs, gave 0.87, 1.18
and 0.52 of the same noise through the measured gain at tt, ss and ff
(``bias_check_ratio``, runs ``model_final_tt``, ``model_final_ss`` and
``model_final_ff``), although the kicks fit the ISFs within 1 to 3%, because the DC
term of a common-mode current is a small remainder of large products. The
DC terms are therefore set by the measured gain along that resistor's
pattern of transfers, and the bench stops if the two readings lie more than
a factor 3 apart.

The ring's 1/f³ corner is now 121, 54 and 105 kHz at tt, ss and ff, and its
flicker gives 0.96, 0.45 and 1.48 ps at the worst detune. The bias path
gives 24.4 ps at tt, five times the former estimate
(``doc/notes/model_random_jitter.rst``).
