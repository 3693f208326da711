=============================
Model kick run at ss: settling
=============================

Failure
-------

On the ring with current ranges, a held tail reference and the
switched-resistor injection, the model bench stopped at ss: the
free-running frequency of its kick run moved from 4.0097 to 3.9953 GHz
between the halves of its window, 0.36% against the 0.1% allowed
(``signoff sim signoff/hawq.toml model --corner ss``).

Cause
-----

The kick run read its free-running line from 4.5 ns, the start-up allowed
for the tuning runs. At ss the ring and the bias cell settle more slowly
than that (the ``osc`` bench reads 9.2 ns of start-up at band 0 and 4.1 ns
at band 15 there), and the first kick came at 6.8 ns. The model's own
injection run, whose free window runs from 6 to 8.5 ns, moved by only 0.06%
over the same cells.

Fix
---

The kick run's free window starts at 6 ns, as the injection run's does, so
the first kick comes at 8.3 ns. This adds 1.5 ns to a one-ring deck.
