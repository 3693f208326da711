=====================================
Limit cycle of the frequency bursts
=====================================

Failure
-------

In the first run of the band sweep the replica never left its frequency
acquisition from starts 10%, 8.5% and 2.1% off. Its code alternated between
882 and 914 with 900 needed, and the reference window read 63 and 65 in turn.

Cause
-----

Every window that read one count off stepped the integral by a full burst of
32 LSB, about half a count. The residual error of a quarter count either way
then read as one count often enough to step the code back, and the two
windows of exactly 64 that end the acquisition never came in a row.

Fix
---

A window one count off steps the integral by a quarter burst (8 LSB). Windows
two counts or more off keep the full step of 32 LSB a count. Every start of
the band sweep and of the ``acquire_far`` case now reaches lock within 2200
``ckl`` cycles.
