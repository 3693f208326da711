=================================
bias start-up detector at ff
=================================

Failure
-------

At ff (-40 C, 0.735 V) the start-up node st sat between 0.17 V and 0.37 V in
normal operation, and Iref moved by 190 %/V across the supply range
(``biasdc.py``, schematic, ff).

Cause
-----

The pull-up of st was a 1-fin pmos_rvt of 200 nm length with its gate at
vss. At ff it sourced about 10 uA (``pu.sp``, schematic), as much as the
2-fin detector on the core diode could sink, so the kick device that pulls
the mirror gate down stayed partly on and added current that followed vdd.

Fix
---

The pull-up length was raised to 1 um, which sources 2.2 uA at ff, and the
detector was widened to 4 fins. st now rests below 0.1 V at every corner and
crossing that was run, where the 20 nm kick device passes a few nA.
