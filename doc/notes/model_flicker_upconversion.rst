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
frequency, cancels by construction: the ISF changes sign every half period
while the lumped level repeats. A current that enters both sides of a stage
together, as a tail's or the bias cell's does, has no differential part at
all, so its frequency modulation through the common-mode ISF was lost. The
bias cell, one source for both stages, was added per stage in power. The
ISF came from 12 kicks of one sign on ``ip`` and ``in``.

Fix
---

Each device's noise current now enters each ring node with its own sign,
read from ``.noise`` into the held nodes and their sums, and its effective
ISF keeps its DC term. The ISFs of ``ip`` and ``qp`` come from 48 kicks of
both signs through capacitors, and both signs must agree. The bias cell is
one frequency-modulation path: its noise at ``nbias`` and ``pbias`` through
the ring's measured frequency gains of those pins. A known resistor noise on
``nbias`` read both ways agrees within 14% at tt (``bias_check_ratio`` 0.86,
run ``model_try2_tt``).

At tt the ring's 1/f³ corner is now 110 kHz and its flicker gives 0.87 ps
at the worst detune. The bias path gives 24.4 ps, five times the former
estimate: ``nbias`` carries about 48 nV/√Hz of white noise from the bias
cell's mirrors, and 1 mV on ``nbias`` moves the ring by 35 MHz. The random
jitter is therefore far over the limit until ``nbias`` is filtered at each
ring (``doc/notes/model_random_jitter.rst``).
