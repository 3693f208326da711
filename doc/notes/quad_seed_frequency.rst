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

Present figures
---------------

The bench runs of the schematic at each corner (``signoff sim`` of bench
``quad``, runs ``/work/runs/quad_tt_moved``, ``/work/runs/quad_ss_moved`` and
``/work/runs/quad_ff_moved``) still leave seeds that no band and code of range 1 bring within 10% of 4 GHz. The
table below lists them, with the frequency at the end of the tuning range
nearest the target.

======  ==============================================================
Corner  Seeds out of range
======  ==============================================================
tt      basalt (does not run at the zero-mismatch setting), dolomite
        5.08 and quartz 4.87 GHz at band 0 code 0, hematite 3.37 and
        jasper 2.95 GHz at band 15 code 1023
ss      basalt (does not run), hematite 3.10, jasper 2.82, rutile 3.55
        and topaz 3.28 GHz at band 15 code 1023
ff      basalt 2.96 GHz at band 15 code 1023, and agate 5.60, cobalt
        5.66, dolomite 8.27, feldspar 4.82, malachite 4.96, onyx 5.21
        and quartz 7.53 GHz at band 0 code 0
======  ==============================================================

These seeds are misses of the bench, and the row fails while any remains
(``doc/notes/quad_missed_seeds.rst``). The cause is still open: the ring's
current reference is single devices (the bias cell's mirror, the reference
diode, the fixed source and the tail reference).
