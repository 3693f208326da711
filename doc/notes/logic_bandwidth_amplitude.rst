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
the crossing with the linearised figure within 25%. It reads 16.6 MHz
against 20.6 MHz. The measured points show less of the peak near 12 MHz
that the linearised loop gives (0.98 against 1.26 at 10.4 MHz, 0.57
against 0.69 at 20.8 MHz).

Status
------

Fixed.
