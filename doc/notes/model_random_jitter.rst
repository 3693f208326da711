Random jitter over the limit at tt
==================================

Failure
-------

The model bench estimates 5.61 ps rms of random jitter at tt, 10 kHz to
250 MHz at 4 GHz, against the specification's 4 ps (run: ``signoff sim
signoff/hawq.toml model --corner tt``, model estimate from the ISF and
``.noise``). The worst of the nine detunes is d = −0.1 of the lock range,
where the fitted correction curve is flattest and one pulse removes only
k = 0.16 of a phase error. At d = +0.4 to +0.65, where k is 0.45 to 0.47, the
estimate is 3.47 to 3.55 ps.

Cause
-----

The ring's own noise, high-passed by the injection, gives 5.54 ps of the
5.61. Per-device noise at the cycle's bias points puts 84% of the ring's
noise current in the bias cell's devices, mirrored into the stage tails
through the ring's reference mirror, 11% in the ring's tail and DAC sources
and 5% in the stages themselves. The parts of the 5.54 ps are 5.10 ps from
the bias cell, 1.83 ps from the tail and DACs and 1.19 ps from the stages.
The injection strength is still A = 0.437 rad at tt, below the 0.55 rad of
the jitter budget (DR-19).

Offline runs of the model on the parameters of the same tt run, outside the
bench, gave:

- the bias cell's share of the ring's white noise removed: 2.24 ps;
- A scaled to 0.55 rad with the same curve shape: 5.01 ps;
- 0.75 LSB of hysteresis on the main ring's base code: no change (5.59 ps),
  because the replica's integral wanders by more than an LSB on the ring's
  own noise under the tracking gains.

Status
------

Open. Filtering ``nbias`` (or the ring's reference mirror gate) with an RC
whose corner lies well below the injection bandwidth, together with the
planned increase of A, is the proposed change of the ring and bias cells.
The row ``random_jitter`` stands in ``signoff/pending`` with the figure
above until then.
