=====================
outbuf lane edge rate
=====================

Failure
-------

The first taper of outbuf had 2, 5 and 14 fins in its last three stages, with
equal pull-up and pull-down. Into the 40 fF lane load at 4 GHz (schematic,
tt) it gave a 44 ps rising edge and a 35 ps falling edge, 20 to 80%, against
a limit of 25 ps.

Cause
-----

At 0.7 V a 1-fin lvt device delivers only about 43 uA for the NMOS and 39 uA
for the PMOS, so a 14-fin driver is far too weak for 40 fF. The weaker PMOS
made the rising edge the slower one.

Fix
---

The taper was rebuilt with 3, 11 and 32 fins of pull-up and 3, 9 and 25 fins
of pull-down. The same bench gives 19.8 ps rising and 20.0 ps falling at tt
and 30 ps at ss, for 95 uW at 4 GHz against a budget of 150 uW.
