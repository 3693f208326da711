======================================
pulsegen MOS capacitor singular matrix
======================================

Failure
-------

The delay nodes were first loaded by MOS capacitors, each a FinFET with
drain, source and bulk tied together. Every operating point then printed
singular-matrix warnings on the internal drain node of these devices.

Cause
-----

The warnings name only the internal drain node of these devices, which
BSIM-CMG adds behind its drain resistance. With drain and source on one net
that node is poorly conditioned for the solver. The cause inside the model
was not isolated further.

Fix
---

The MOS capacitors were replaced by ideal capacitors (scaled by cscale) and
by the gate of a larger first inverter on the centre-delay node. No warning
of this kind remains.
