Random jitter over the limit at tt
==================================

Failure
-------

The model bench estimates 6.54 ps rms of random jitter at tt, 10 kHz to
250 MHz at 4 GHz, against the specification's 4 ps (run: ``signoff sim
signoff/hawq.toml model --corner tt``, model estimate from the ISF and
``.noise``). The worst of the nine detunes is d = −0.1 of the lock range,
where the fitted correction curve is flattest and one pulse removes only
k = 0.17 of a phase error. At d = +0.4 to +0.65, where k is 0.42 to 0.46, the
estimate is 4.18 to 4.31 ps.

Cause
-----

The ring's own noise, high-passed by the injection, gives 6.40 ps of the
6.54. Per-device noise at the cycle's bias points puts 82% of the ring's
white noise in the bias cell's devices, mirrored into the stage tails
through the ring's reference mirror. The parts of the 6.40 ps are 5.79 ps
from the bias cell, 2.08 ps from the ring's tail and DAC sources and 1.77 ps
from the stages. The injection strength is A = 0.443 rad at tt, below the
0.55 rad of the jitter budget (DR-19). The replica's code steps add 1.11 ps
at their worst case.

An earlier run of the same bench, with the kicks 1.5 ns sooner after
power-up, gave 5.61 ps: the estimate moves by some 15% with the 12 kicks
that set the ISF.

Offline runs of the model on the parameters of the same tt run, outside the
bench, gave:

- the bias cell's share of the ring's white noise removed: 3.18 ps;
- A scaled to 0.55 rad with the same curve shape: 5.88 ps;
- 0.75 LSB of hysteresis on the main ring's base code: 6.44 ps, with no code
  steps left;
- all three together: 2.54 ps.

Status
------

Open. Filtering ``nbias`` (or the gate of the ring's reference mirror) with
an RC whose corner lies well below the injection bandwidth, the planned
increase of A and the hysteresis of the main ring's base code are the
proposed changes of the ring, bias and logic. The row ``random_jitter``
stands in ``signoff/pending`` with the figure above until then.
