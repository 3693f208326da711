===========================
Loop model agreement, start
===========================

Failure
-------

The first ss run that compared the model with the transistor run gave a
``step_error_pct`` of 37.1 against the 20 allowed. Both responses were
taken from two periods before the 45 degree step, and the model was
started there at the transistor run's phase (9.5 ps from its final value).
The largest gap was in the period before the step, where the transistor
run's phase fell to -8.8 ps and the model's to 3.1 ps. After the step both
recovered at a similar rate (-28.4, -23.4, -16.5, -11.5 ps on transistors,
-20.6, -13.9, -8.5, -4.7 ps in the model).

Cause
-----

Two periods before the step the main ring was still pulling in from
power-up, with an overshoot of 18 ps in one period. The model starts in
lock and is moved by one reference offset, so it has no state that
follows that transient.

Fix
---

The model and the transistor run are compared from the last period before
the step, where the model is started at the transistor run's phase. On the
same ss run this gives 8.0% (recomputed from its ``lock.csv`` with the
tuning's curvature left out, which the run did not print). The
supplies' initial conditions (``loop_bank_settling.rst``) also take the
bias cell's restart out of the start of the run.
