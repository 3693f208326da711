======================================
ring free-running settling at power-up
======================================

Failure
-------

``benches/inject.py`` at tt (band 13, code 451, schematic) stopped with
"free-running frequency moved from 4.0250 to 4.0294 GHz within its window":
the two halves of its free-running window, 6 to 14 ns after the supply
ramp starts, differ by 0.11%, against the 0.1% the bench allows. The ring
with the former DACs passed the same check.

Cause
-----

Not established. The parts that settle after power-up and are new in the
ring are the DAC supply (its amplifier and the 100 fF on the pass device's
gate) and the standing current it feeds. From 8 ns on, the two halves of
the window agree within 0.01%.

Status
------

Open. The figures of the same two runs were computed again with the
bench's own functions and the free-running window starting at 8 ns, not
6 ns (lock range 0.921% either way, A = 0.463 rad). Whether the bench
should start its window later or the ring should settle sooner is not
decided; a run of the ring's frequency against time from power-up, with
``dac_top`` probed, is the next step.
