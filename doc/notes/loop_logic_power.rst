==============================
Loop logic power and pin loads
==============================

Failure
-------

The logic's share of ``power_mw`` came from OpenSTA with its default
activity (0.1 on the data inputs) and the typical Liberty at every corner,
and the logic's input pins carried no load in the loop deck. The
synthesised netlist puts 144 fF of flop clock pins on ``ckl``.

Cause
-----

The power script knew neither the run's switching nor its corner, and the
logic had not been placed, so its clock inputs had no tree.

Fix
---

The cosimulation writes a VCD of the logic over the last 10 reference
cycles of the transistor run, the same window as the analog power. OpenSTA
reads it with the Liberty of the corner's process (ASAP7 RVT slow, typical
or fast), on a netlist synthesised with that library. Icarus names the
registers by their RTL hierarchy, which the flattened netlist does not
keep, so only the ports and a few nets are annotated from the file and
OpenSTA propagates the rest. The share annotated is printed as
``logic_annotated_pct``. Each data input of the logic carries its load from
the synthesised netlist, some 0.5 fF, and each clock input the input of a
BUFx4, the first buffer of the clock tree that placement adds.
