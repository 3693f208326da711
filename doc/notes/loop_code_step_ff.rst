==================================
Loop code step at the fast corner
==================================

Failure
-------

The model agreement's second case, a step of the main code by one LSB 26
periods after the phase step, misses at ff: ``code_step_error_pct`` 56.3
against 20 in the ff run of the loop bench (``signoff sim
signoff/hawq.toml loop --corner ff --out /work/runs/loop_try7_ff``,
schematic and model), where tt and ss give 15.9 and 15.2. The phase step
itself agrees to 4.2% at ff. The total phase moved by the code step is
close to the model's (-2.40 ps against -2.28 ps), but the transistor run
moves little in the first four periods after the step and then catches
up, where the model moves at once.

What was read
-------------

The main ring's free period, read from its crossings in the last 60% of
each reference period of the same run, fell by 0.068 ps at the code step,
as one LSB of the fitted tuning gives (0.078 ps at tt). At ff it then fell
by a further 0.13 ps three to five periods later and rose back by 0.05 ps,
which the tt run does not show. The logic's own main code held 527
throughout (read from the run's VCD in the earlier run ``loop_try5_ff``,
which showed the same delayed fall). Before the code step the free period
of both corners still rose by about 0.01 ps a period, and at ff the phase
had not come to rest after the phase step (it moved 0.2 ps a period into
the code step), so the level before the code step, from which the
response is normalised, is itself moving.

Cause
-----

Open. The delayed fall is an analog response of the main ring at ff to
its code step, or to something that moves with it, which the model's
instant frequency step leaves out. The replica's code, which now steps by
4 LSB each cycle, and the slow settling of the rings' bias are candidates
that were not separated.
