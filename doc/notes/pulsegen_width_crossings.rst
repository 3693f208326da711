==================================
pulsegen pulse width at crossings
==================================

Failure
-------

With the bias cell in place of the ideal 20 uA source, the pulse width that
was 31 ps at the three corners fell to about 15 ps at ss with passives at 0.8
and rose to about 50 ps at ff with passives at 1.2, against 25 to 40 ps.

Cause
-----

The width was the time a 20 uA copy of nbias took to discharge a fixed load,
so it followed C over the bias current. The bias cell's current follows
temperature over its resistor, and with the passives against the
transistors both the current and the ideal part of the load moved the width
the same way.

What was tried
--------------

Each figure below comes from a development deck with the conditions of
``benches/refpulse.py`` at 500 MHz and the bias cell, at the three corners
and the four crossings (schematic).

- A chain of eight inverters alone spread 1.98 to 1 between ss and ff, so no
  chain fits the 1.6 to 1 that the window allows.
- An ideal resistor into gate capacitance alone gave 23.2 to 30.8 ps over the
  corners, since the gate capacitance falls at ss as the resistor rises, but
  20.5 ps at ss with passives at 0.8 and 33.5 ps at ff with passives at 1.2.

Fix
---

The width is now the delay of an ideal resistor into the gates of two
inverters, followed by a short chain of inverters. The resistor moves against
the transistors at two of the crossings and with them at the corners, and
the chain moves with the transistors. About 22 ps of resistor delay and 9 ps
of gates at tt balance the two, which gave 27.1 to 38.7 ps over the corners
and crossings in the development deck. The width leans on no bias current,
so nbias is left unconnected in the cell.

pck comes from a copy of the same path with half the resistance and half the
gate stages of the pulse's two edges, so it tracks the pulse centre without
trimming at each corner. The figures of the sign-off corners and crossings
are given in the README with the runs that made them.
