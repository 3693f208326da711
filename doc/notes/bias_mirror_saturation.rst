=====================================
bias supply sensitivity, first cut
=====================================

Failure
-------

The first bias cell used the 4-fin nbias diode as the core diode, a 16-fin
partner with the resistor, 4-fin PMOS mirror devices and a small amplifier
that held the partner's drain at nbias. It gave 33 uA at tt with 3 kohm,
and Iref moved by 87 %/V between 0.665 V and 0.735 V (``biasdc.py``,
schematic, tt).

Cause
-----

At 33 uA the 4-fin PMOS mirror devices needed 0.48 V of gate drive and had
only 0.29 V across them, so they ran at the edge of triode. Their current
then depended strongly on their drain voltage, and the amplifier's residual
offset, which moved by 14 mV over the supply range, was multiplied into
Iref.

Fix
---

The mirror devices were widened (12 fins in that cut, 32 fins in the final
cell) so that they run in weak inversion with about 0.1 V of saturation
voltage, and the resistor was set for 20 uA. With 12 fins Iref moved by
0.24 %/V at tt. The later core changes kept this and moved the output
mirror to the same drain level (see the note on the high-current state).
