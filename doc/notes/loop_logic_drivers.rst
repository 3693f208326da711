===========================
Loop logic outputs on gates
===========================

Failure
-------

A closed-loop run on transistors stopped at 19 ns with "Timestep too small",
with ngspice reporting trouble at the branch of the dac_bridge that drives
``div_rst``. The logic had just released the main divider's reset.

Cause
-----

The XSPICE dac_bridge is an ideal voltage source with a 20 ps ramp. Driving
the gates of the divider's reset devices directly, its branch current had to
follow the gate charge of a fast edge with no resistance in the path.

Fix
---

Every logic output reaches its analog pin through 1 kohm, the output
resistance of a small gate. With the pins' gate loads of a few femtofarads
this adds a few picoseconds to edges that change on the falling edge of
``ckl``, half a reference period away from the injection pulses.
