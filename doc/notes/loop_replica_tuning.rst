====================================
Loop replica against its tuning deck
====================================

Failure
-------

In the first ss run of the two-run loop bench, the replica ran 0.8% faster
on transistors than the ring of the tuning deck at the same band and code
(``ckl`` every 1.983 ns at band 10 and code 478, against 4.0008 GHz from the
fit about code 476). ``ckl`` moved 17 ps earlier each reference cycle, so
the replica was not in lock in the transistor run, although the settling
run on the fitted stand-in had settled at that code.

Cause
-----

The tuning deck of ``hawq/ringrun.py`` is one ring with its own bias cell
and its own loads. In the top netlist both rings, the reference buffer and
the pulse generator share one bias cell, and each ring carries the loads
that the top netlist gives it. Which of these differences moves the
frequency was not separated by a run.

Fix
---

Not fixed. The main ring still locks by injection, since 0.8% lies inside
its lock range at ss, and the polarity judgement uses the replica's actual
offset at bbpd A, which the drift sweeps through both signs. The replica's
tuning must be taken from a deck with the top netlist's bias and loads
before the settling run's end codes can start the transistor run in lock.
