==================================
ring stage degeneration and speed
==================================

Failure
-------

The input pairs and the latch loads were first matched by four copies of
each device with a source resistor of gm.R = 0.41, which matches as well as
eight plain copies. Band 11 at code 512 ran at 3.11 GHz against 3.62 GHz
with the resistors shorted (osc deck of one window at tt, schematic): the
pair's resistors took 5% and the loads' 12% of the frequency.

Cause
-----

The pair's resistors lower its switching gain, and those of the loads lower
the latch's gain and shift the common mode, both of which slow the edges.

Fix
---

Both are built from eight plain copies, at the former total fins (pair 8 x
12, diode 8 x 2, cross-coupled 8 x 4). The tails went from 16 copies of 8
fins to 8 copies of 16, which matches as well as eight and keeps the device
count of the stage at 64.
