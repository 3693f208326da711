=================================
Ring frequency under the seeds
=================================

Failure
-------

At the band and code that put the main ring at 4.00 GHz at tt without
mismatch, the 15 mV seeds moved it to between 2.6 and 7.4 GHz. A spacing
error read at those frequencies is not the error at 4 GHz, and some seeds lay
beyond every band of range 1.

Cause
-----

The ring's current comes through single devices (the reference diode, the
fixed source and the tail reference of the ring, and the bias cell's
mirror), so one 15 mV offset moves it by tens of percent.

Fix
---

The quadrature bench measures each seed's frequency in a short run, moves the
band and code along the zero-mismatch tuning curve, and moves them once more
if the spacing run misses 4 GHz by more than 2%. The error is taken as a
share of the seed's own period and given at 250 ps. The ring's current
reference itself must be matched for calibration to hold, which the quadrature
bench does not judge.
