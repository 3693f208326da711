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
bit is taken alone, 11 base and 17 detune values, and the table is their sum
plus the smooth bend of the full nominal sweep. Four more values of each
table check the sum, and the run prints the largest difference
(``superposition_residual_lsb``).

Operating points at these values still failed under seed ``cedar``, where
gmin and source stepping both gave up. The values are therefore held in
turn in one transient from power-up, 2 ns each after a 10 ns lead, and the
reference current is averaged over the second half of each hold. A lead of
3 ns left the first value about 1 uA, some 20 detune LSB, away from its
settled current, which put the same error into every bit's difference. With 20 ps time steps that
transient stopped with "Timestep too small" at a code edge, ngspice naming
``xbias.enb``. A search over the offsets of the bias cell found that the
offset of one device, the enable inverter's PMOS, was enough to stop it,
though the same inverter alone ran cleanly. With 5 ps steps every seed
that has run so far reached the end.
