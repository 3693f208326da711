==========================================
DAC seed tables: slow sweeps under offsets
==========================================

Failure
-------

The DAC tables of ``make dac-seeds`` were first a DC sweep of all 1024 base
codes with both rings in the deck. Without offsets the sweep took 18 s. On
the copy with 15 mV offsets (seed ``amber``) it had not finished after 15
CPU minutes, with dynamic gmin stepping at most points.

Cause
-----

Each ring held at its operating point sits on the metastable point of the
latch loads, and with offsets Newton's method no longer carried one code's
solution to the next. With the stages reduced to a resistor on each output
the sweep still needed gmin stepping at four points in six under offsets,
against one without them, whether the offsets were in the bias cell or in
the rings.

Fix
---

The stages draw no DC current from vt, so the tables are taken on the
reference current ``ntailref`` with the stages left out. Under a seed each
bit is taken alone by an operating point, 11 base and 17 detune points, and
the table is their sum plus the smooth bend of the full nominal sweep. Four
more points of each table check the sum, and the run prints the largest
difference (``superposition_residual_lsb``). A seed now takes about a
minute.
