===========================================
Bandwidth measurement against its modulation
===========================================

Failure
-------

The logic bench measures the replica's bandwidth by modulating the
reference's phase. Under the fitted walk of ss, a 20 ps modulation read
12.7 MHz against 20.6 MHz from the loop linearised with its latency, a
10 ps modulation read 16.8 MHz and a 5 ps one 19.2 MHz (64,000 cycles a
point, ring seed 7919, RTL).

Cause
-----

The decision's gain is 0.8 over the rms error it sees. A modulation that
is not small against the replica's own error of about 20 ps adds to that
error and lowers the gain, most near and above the bandwidth.

Fix
---

The bench modulates by 5 ps and holds each point for at least 64,000
cycles at 0.5, 1, 2 and 4 times the linearised bandwidth, and it compares
the crossing with the linearised figure within 25%. It read 16.6 and
18.4 MHz against 20.6 MHz in two runs of the same gains (``logic_final1``
and ``logic_final2``, whose acquisitions before the case differ), with 0.98
and 1.24 at 10.4 MHz where the linearised loop gives 1.26, and 0.57 and 0.59
at 20.8 MHz against 0.69.

Status
------

Fixed.
