=====================
Top-level wire loads
=====================

Failure
-------

The top netlist added 0.15 fF to every net between cells, although every cell
already carried that wire load on each of its outputs, so those nets had
twice the estimated wire load.

Cause
-----

The top netlist was written before the cells, under a rule that every net
carries its wire load, and the cells then put it on their output nets.

Fix
---

The top netlist adds no wire load of its own. Every net in it is a cell's
output, and the cell carries the load.
