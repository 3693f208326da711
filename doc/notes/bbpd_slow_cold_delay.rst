=====================================
bbpd decision time at slow and cold
=====================================

Failure
-------

At the crossing of slow transistors with -40 C and 0.665 V, a 5 mV input at
0.25 V common mode took 158 ps from the clock pin to the falling edge of dec
with a 1 kohm source, and 175 ps with a 20 kohm source and 2 fF on each input
(``delay.py`` and ``quick.py``, schematic). Both exceed the 150 ps allowed.
At the three sign-off corners the worst case was 134 ps.

Cause
-----

At 0.25 V common mode and -40 C the slvt input pair carries little current,
so the integration phase is long. The pair drains were precharged to vdd and
had to fall by a threshold before the latch NMOS conducted. A falling dec
also passes through both NAND gates of the SR latch, whose 1-fin pull-ups
were slow against the 1 fF load.

Fix
---

The pair drains are no longer precharged. The latch NMOS lifts them to a
threshold below vdd during precharge, which is the same for both sides, so
the offset and hysteresis bench still passes at 0.2 mV. The pair was widened
to 4 fins, the tail to 6, the clock buffer to 2 and 4 fins, and the NAND
pull-ups to 2 fins. The same case now takes 121 ps with the 20 kohm source
and 109 ps with the 1 kohm source. The input pin stays below 0.4 fF at every
corner, and the neutralising capacitor was kept at 0.05 fF, which gave the
least differential kick.
