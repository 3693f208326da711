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
run on the fitted stand-in had settled at that code. At tt the replica ran
0.1 to 0.35% slow and its period moved between 2002.5 and 2007 ps within
the run.

Cause
-----

Three differences between the tuning deck and the loop deck move a ring's
frequency, and the first two are the large ones.

1. The open nodes of the capacitor bank settle through 1 Mohm over tens of
   nanoseconds after a start from zero (``loop_bank_settling.rst``). A top
   run at ss that started the bias from zero saw both rings move from
   4.035 to 4.066 GHz between 3 and 23 ns while those nodes recovered.
   The tuning deck reads its codes 1.4 to 6 ns after its start, and the
   loop run read the replica tens of nanoseconds later.
2. The loop deck stepped at 5 ps and the tuning decks at 2 ps, which moved
   the rings by 0.17% at tt (``loop_time_step.rst``).
3. The top netlist itself. At tt, with settled levels and a 2 ps step,
   both rings in the top netlist ran at 3992.36 MHz at code 591, and the
   ring alone with its own bias and the tuning deck's loads at 3998.9 MHz
   at code 592, 0.13% faster once the code is allowed for. The shared
   bias cell does not cause it: ``nbias`` (0.369 V) and the rings' tail
   bias ``vt`` (0.235 V) agree within 1 mV in the two decks. The tuning
   deck lacks the dummy divider input that the top netlist puts on ``qp``
   and ``qn``, which is the difference left, but it was not separated by
   a run of its own.

Fix
---

The loop bench measures both rings in the top netlist before the settling
run. Two top runs hold the characterised code on both rings through the
logic's output resistance, with injection off. The first starts from
power-up and gives the bias levels. The second starts from them, with the
bank nodes above the supply so that they are clamped down to their level
within a few cycles, and is measured over its last 3 ns. Each ring's
offset there from the tuning deck's curve moves that curve, which gives
the preset codes and the settling run's stand-in. The levels at the end of
the second run start the loop run.
