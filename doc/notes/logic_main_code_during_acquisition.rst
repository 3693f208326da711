=======================================
Main ring's code during the acquisition
=======================================

Failure
-------

In the first closed loop on behavioural rings the main ring's mean phase
wandered by several picoseconds for as long as the replica's loop acquired,
after the preset codes were loaded. Its code followed the replica's integral,
which moved by up to 8 LSB in the acquisition's limit cycle.

Cause
-----

The base-code path followed every change of the replica's integral code from
the preset on. During acquisition, with its proportional step at 64 LSB, the
integral swings with the limit cycle, and each LSB detunes the main ring by
about one picosecond of phase.

Fix
---

After a preset the main ring's code waits at its preset value until the
replica's loop reaches its tracking gains, and then takes the integral change
acquired since the preset in one step. After a loss of reference the main ring
is held and resumes from its held code, as before. The logic testbench's
acquire case checks the step, and its saturate case now checks that the main
ring's code waits while the replica cannot lock and saturates once it tracks.

Later change
------------

The wait at the preset was removed when the main code was made to follow the
integral through every acquisition (see the note on the main ring's code
across a reacquisition). ``lock`` is low during any acquisition, so the main
ring's wander then does no harm, while a held code lost the drift.
