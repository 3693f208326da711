=============================
Quadrature bench missed seeds
=============================

Failure
-------

The quadrature bench gave no spacing error at any corner of the sign-off run
on commit b75ee11. At tt one seed (``lazurite``) gave no settled period, and
the bench stopped there and discarded the figures of every other seed,
among them ``cobalt`` at 8.49 ps in an earlier run, which misses the 8 ps row
by itself. At ss five seeds gave no spacing, and the bench printed the worst
of the other fifteen under another name, so the row had no figure.

Cause
-----

A seed's spacing failure was raised as a bench error and ended the bench,
while a seed out of range or a failed simulation was set aside. The bench had
no single rule for a seed that gives no figure.

Fix
---

Every run of the nominal ring and of each seed ends either in its spacings or
in a miss, and the bench goes on with the other seeds. A miss is one of the
kinds in the table below.

=================  ==========================================================
Kind               Run
=================  ==========================================================
out of range       the ring does not run, or no band and code bring it within
                   10% of 4 GHz
not settled        the outputs run at different periods, a period or a
                   spacing jumps from cycle to cycle or still drifts, or the
                   spacings do not add up to whole periods
simulator failure  ngspice stopped short or failed under every integration
                   setting, the 2 ps ones included
unreadable run     the data file of a finished run could not be read
=================  ==========================================================

The bench prints one comment line for each run, with its band, code,
frequency, four spacings and error at 250 ps, or with its miss and reason.
It then prints ``error_ps``, ``seeds_measured`` and ``seeds_missed``.

``error_ps`` is the worst error over the seeds measured. It is a lower bound
on the worst over all 20 seeds, since a missed seed may be worse than any
measured one. The bench therefore exits non-zero whenever a seed or the
nominal run is missed, and the row fails even where ``error_ps`` meets 8 ps.
The figure is still printed so that the open item can give it. A seed is a
miss only through the failures above. A missing netlist, a file error or a
fault in the bench's own code ends the bench with no figure.
