============================
pulsegen pck skew at corners
============================

Failure
-------

With the centre-delay node loaded mostly by an ideal capacitor, pck rose
0.6 ps after the pulse centre at tt but 5.7 ps after it at ss and 2.9 ps
before it at ff (schematic, a development deck with the conditions of
benches/refpulse.py at 500 MHz).

Cause
-----

pck is made by a second starved stage with twice the current of the pulse
delay. The pulse delay node is loaded mostly by transistor gates, while the
centre-delay node was loaded mostly by the ideal capacitor, which scales with
cscale (1.2 at ss, 0.8 at ff). The two delays then moved apart across
corners.

Fix
---

The ideal capacitor on the centre-delay node was cut to 0.2 fF and the gate
of its first inverter was enlarged to 10 and 8 fins, so the two nodes have a
similar share of gate and ideal capacitance. The skew is now -0.7 ps at tt,
+1.0 ps at ss and -0.8 ps at ff (benches/refpulse.py, schematic).
