======================================
ring reference current under the seeds
======================================

Failure
-------

Under the 20 seeds of ``tests/cases/mismatch_seeds.txt`` (15 mV on every
transistor instance, offsets of ``hawq.mismatch``), the ring's current at
tt, range 1, band 8 and code 512 spanned 0.21 to 2.21 of its nominal
828 uA. These are operating points of the bias cell and one ring with all
four outputs free, taken with a short script on a flat copy of the deck
that is not committed. The ring's supply current, the DAC and both stages
together, is the figure.

Cause
-----

The devices that set the current were single instances in weak inversion,
where a 15 mV offset moves a current by about 40%. Offsets were then put on
one group at a time, with the ring split into copies as below. The spread of
each group over the seeds is given in the next table, as the standard
deviation of the current against nominal.

==========================================================  ===========
Group with offsets                                          Spread
==========================================================  ===========
Whole bias cell                                             55%
Ring, every device, single instances                        45%
Ring, every device, copies                                  8.7%
Ring, ``nbias`` mirror and range legs, copies               3.1%
Ring, reference diode and fixed source, copies              12%
Ring, tail reference and replica pair, copies               3.1%
Ring, stages                                                3.8%
Ring, DAC sources                                           3.6%
==========================================================  ===========

Fix
---

In the ring the ``nbias`` mirror is 12 one-fin copies, the range legs 6 and
14, the reference diode 8 copies of 59 fins, the fixed source 24 copies of
66 fins and the tail reference 16 copies of 16 fins, one for each tail. The
pairs, latch loads and tails of the stages are 8 copies each, and each
injection source is 4 copies over 2.6 kohm. Over the seeds with offsets on
the ring alone, the current now spans 0.89 to 1.21 of nominal.

Status
------

Open for the bias cell, which now dominates. The DAC sources are still
single devices of 1 to 64 fins, so their steps are not matched, and no
tracking or detune-step figure was made. A bias cell with every mirror
device in four copies over 20 kohm, the core in copies and a degenerated
amplifier brought the bias cell's share from 55% to 25%. On ss models at
125 C with passives at 1.0 and the supply 5% low, its output then fell by
2.3 mV, and the ring's supply sensitivity at range 1 rose from 0.12 to
about 1 GHz/V, so that cell was not kept.
