===========================
pulsegen pulse width spread
===========================

Failure
-------

The first pulsegen set the pulse width with a chain of inverters and two
current-starved stages, followed by a NAND and a NOR steering gate. The
pulse width was 37 ps at tt, 47 ps at ss and 33 ps at ff (schematic, a
development deck with the conditions of benches/refpulse.py at 500 MHz), a spread of 1.45 against the 1.6
that the 25 to 40 ps window leaves, with no room for a tt offset.

Cause
-----

Each starved stage was only about 7 ps of a 37 ps width. The rest came from
ordinary gate delays and from the rise and fall mismatch of the NAND and of
the NOR's series PMOS, and these all follow the process, about 1.8 times
from ff to ss.

Fix
---

The width is now set by one stage discharged by a 20 uA copy of nbias into
a fixed load, whose delay follows C times the supply over the current and so
hardly moves across corners. Its output drives the steering gates directly,
each a three-input NAND of the buffered reference, the delayed node and the
quadrant select, followed by one inverter. The width is 31.1 ps at tt, 32.6 ps
at ss and 31.0 ps at ff (benches/refpulse.py, schematic). It now follows the
nbias current instead: at tt it is 37.5 ps with 16 uA and 26.7 ps with
24 uA. The bias cell must therefore hold that current within about 15% of
20 uA over the corners.
