=====================================
div8 input capacitance at low bands
=====================================

Failure
-------

The first div8 clock buffer had a 2 fF coupling capacitor on each pin, a
2-fin self-biased input inverter and a 1 Mohm feedback resistor. An AC
analysis of the ck pin at its bias point (schematic, tt) gave 1.06 fF at
2 GHz, above the 1 fF allowed on a ring node, while it gave 0.57 fF at 5 GHz.

Cause
-----

The feedback resistor is multiplied by the inverter's gain. Because that gain
has a pole near 1 GHz, the resistor's admittance seen at the gate has a large
capacitive part below a few GHz. The gate-drain capacitance adds its own
Miller term. The pin sees all of this in series with the coupling capacitor,
so the pin load approached the 2 fF coupling capacitor in the lowest bands.

Fix
---

The input inverter was reduced to 1 fin, the coupling capacitor to 1.5 fF,
and the feedback resistor raised to 4 Mohm. The same AC analysis of the final
cell gives 0.27 fF at 2 GHz at tt and 0.38 fF at ff, and 0.21 to 0.23 fF at
8 GHz. The longer bias time constant lets the divider's delay drift by up to
4 ps after the ring starts before it settles, which div8 can afford
because it has no settling requirement.
