=============================
pulsegen pulse collapse at ss
=============================

Failure
-------

After the width was moved to a starved stage, the selected output at ss
reached only 0.44 V of 0.665 V and was 17 ps wide, while tt gave a full
26 ps pulse (schematic, a development deck with the conditions of
benches/refpulse.py at 500 MHz).

Cause
-----

The steering gate was a NOR of the inverted pulse and the inverted select.
Its two series PMOS devices, 4 fins each, driving 1 fF plus wiring, rose in
15 ps at ss, and the pulse ended before the output had reached the supply.

Fix
---

Each output is now a three-input NAND, with the pulse-start input on the
device next to the output and the static select at the bottom of the stack,
followed by a 4-fin inverter. Only the NAND output's own capacitance is
discharged at the pulse start. The pulse now reaches 0.66 V at ss (benches/refpulse.py, schematic).
