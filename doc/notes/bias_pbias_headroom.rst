===============================
bias pbias sink headroom at ss
===============================

Failure
-------

With a single NMOS sink under the pbias diode, the pbias current moved by
32 %/V at tt, 47 %/V at ss and 28 %/V at ff (``b6.py``, schematic), while
Iref itself moved by less than 0.1 %/V.

Cause
-----

The pbias diode carries 20 uA with 0.41 V to 0.44 V across it, so the sink
below it has only 0.22 V to 0.34 V, and that voltage follows vdd one for
one. In this kit the output conductance of an NMOS hardly improves with
length (a 300 nm device changed its current by the same 3 % per 0.1 V as a
40 nm one), so a longer sink does not help.

Fix
---

The sink is a 35-fin 200 nm device on ncore under a 64-fin slvt cascode
with its gate on ncore. This gives 2.1 %/V at tt and 0.9 %/V at ff. At ss
both devices sit near the edge of saturation and the figure is 28 %/V. At
the crossing of ss transistors with the resistor at 0.8 of nominal (Iref
41 uA), pbias drops to 0.14 V and the sink leaves saturation entirely, so
the pbias current is 36 uA against an Iref of 41 uA and moves by 180 %/V.
There is no room for a further device under the pbias diode at ss, so these
figures stand.
