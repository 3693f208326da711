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

Comparison on a run started in lock
-----------------------------------

Read from the last period before the step, the comparison still measured
the main ring's pull-in from the logic's load, which went on through the
step at tt and ff (26.8% and 20.8%). The transistor run now starts in lock
(``loop_start_in_lock.rst``), and the model runs at the detune at which its
fitted curve locks at the run's own pulse phase, read over the three
periods before the step as the characterisation reads it (ring crossings
against the reference's crossing at the pins). Both responses are taken
against the reference without its step, each less its final value and
over its final less its value before the step, and compared from the
first period after it. A second case steps the main code by one LSB 26
periods after the phase step, through the cosimulation wrapper, and is
compared in the same way over the 12 periods that follow, against the
model's pulse map with the ring's frequency stepped by one LSB of the
fitted tuning. ``step_error_pct`` is the worse of the two. Read again from
the waveforms of ``/work/runs/loop_try1_tt`` (schematic and model), the
phase step gave 5.3% and the code step 7.6%, and the code step moved the
phase by -2.25 ps against the model's -2.36 ps.
