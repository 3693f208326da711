============================
Loop lock and residual drift
============================

Failure
-------

``lock_ns`` was the time after which the mean phase of the 8 output edges
stayed within 2 ps of its final value, the mean of the last 20 cycles. A
phase still drifting by 0.19 ps a cycle passed, because over 20 cycles it
stays within 2 ps of their mean.

Cause
-----

A band about the final value alone does not tell a settled phase from a
slow ramp through it.

Fix
---

The lock cycle must also start 10 held cycles over which a least-squares
line through the mean phase moves by less than 1 ps. The first cycle that
meets both the band and the drift rule gives ``lock_ns``. A phase that
settles at k = 0.25 enters the 2 ps band about 10 cycles after a 32 ps
step, and the drift rule then puts the lock two cycles later. The run must
hold at least 10 cycles after the step and 10 after the lock cycle, or the
bench fails.
