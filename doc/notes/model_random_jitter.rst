Random jitter over the limit
============================

Failure
-------

The model bench estimates 24.89 ps rms of random jitter at tt, 17.66 ps at
ss and 29.76 ps at ff, 10 kHz to 250 MHz at 4 GHz, against the
specification's 4 ps at tt (runs ``model_final_tt``, ``model_final_ss``
and ``model_final_ff`` of ``signoff sim signoff/hawq.toml model``, model
estimates from the ISFs, ``.noise`` and the measured bias gains). The worst
detune is −0.35 of the lock range at tt and ss, where one pulse removes
k = 0.16 and 0.48 of a phase error, and −0.225 at ff, where k = 0.08.

Cause
-----

The next table splits the jitter at the worst detune by source.

.. list-table:: Random jitter by source, model estimate (ps rms)
   :header-rows: 1

   * - Source
     - tt
     - ss
     - ff
   * - Bias path
     - 24.42
     - 16.74
     - 29.16
   * - Ring devices
     - 4.81
     - 5.62
     - 5.97
   * - of which the reference mirror and DACs
     - 3.66
     - 2.45
     - 4.66
   * - of which the stages
     - 2.41
     - 4.46
     - 2.64
   * - of which the tails
     - 1.99
     - 2.40
     - 2.63
   * - Pulse path
     - 0.10
     - 0.19
     - 0.05
   * - Total, ``rj_ps``
     - 24.89
     - 17.66
     - 29.76

The bias cell's noise reaches both stages' tails through the ring's
reference mirror unfiltered. At tt it comes to 1700 Hz/√Hz of frequency
noise at 16 MHz, 48 nV/√Hz referred to ``nbias``, and half of it in power
comes from the bias cell's mirror devices ``nmir_a`` and ``nmir_b``. One
millivolt on ``nbias`` moves the ring by 35 MHz at tt (29 and 41 MHz at ss
and ff), and injection removes the resulting wander only below
k·f_ref/2π, 13 MHz at tt. The former estimate of 5.48 ps at tt read only
the differential part of each stage's noise current and so missed most of
this path (``doc/notes/model_flicker_upconversion.rst``).

The ring's own devices alone give 4.8 to 6.0 ps at the worst detune, above
the 4 ps row at every corner, because the weak side of the correction
curve (k of 0.16 at tt and 0.08 at ff) keeps the injection's corner at 13
and 6 MHz, and their noise passes above it.

The wander from the replica's code steps, with the gains and the 0 LSB of
hysteresis that the model's ``Logic`` holds, came to 0.69, 0.09 and 1.70 ps
rms at tt, ss and ff, reported apart from the random jitter. These figures
do not hold yet, because the replica slipped in every wander run
(``doc/notes/model_replica_tracking.rst``).

Status
------

Open. The RC filter at each ring's ``nbias`` pin, with its corner in the
tens of kilohertz, is the fix of the bias path, and leaves the bias cell's
flicker below the filter's corner. The ring's own share needs the larger
injection strength of the plan (about 0.55 rad at tt, from 0.37 now), which
raises k on the weak side. The row ``random_jitter`` stands in
``signoff/pending`` with the figure above until then.
