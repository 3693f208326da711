=========================================
bbpd decision memory from the SR latch
=========================================

Failure
-------

The first bbpd drove the top NMOS of each NAND in the SR latch from the
StrongARM outputs (on, op). With a 5 mV input at 0.25 V common mode and a
1 kohm source, the latch resolved against the input at tt. The offset and
hysteresis bench (``offset.py``, schematic, tt, 20 kohm and 2 fF per input)
then failed at 10 mV and below at 0.5 V common mode: after a decision of one
sign, an input of up to 10 mV of the other sign still gave the old decision.

Cause
-----

The source of a top NMOS in a NAND is the node between the two pull-down
devices, and that node sits at vss or floats depending on the stored state.
The gate capacitance that on and op see therefore depended on the previous
decision. The StrongARM outputs fall together by about 0.3 V before they
regenerate, so a small difference in their load became a differential
signal larger than the input.

Fix
---

The StrongARM outputs now drive the bottom NMOS of each NAND, whose source is
vss, and the latch feedback drives the top NMOS. During precharge both
outputs are high, so both bottom devices are on and both middle nodes are
at vss whatever the stored state. The same bench now passes at 0.2 mV at
tt, ss and ff, at 0.25 V and 0.5 V common mode.
