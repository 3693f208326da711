==================================
ring tail reference start-up
==================================

Failure
-------

With the first replica-biased tail reference the ring did not start from
power-up at tt: after 6 ns its differential swing was below 1 mV and it drew
123 uA instead of 1.27 mA (``sens.py``, band 8, code 512, range 2,
schematic). With a 1-fin start device added, the ring's current took 8 ns to
settle and overshot by 3% on the way (``settle.py``, same point).

Cause
-----

At power-up the DAC current lifts ``vt`` to the supply, which is beyond the
input range of the PMOS amplifier, and the tails' gate ``vtg`` had nothing
else to lift it. The amplifier's 5 uA then slews the 400 fF that sets the
loop's dominant pole, and a 1-fin follower supplied only a few
microamperes.

Fix
---

An 8-fin lvt follower from ``vt`` to ``vtg`` lifts the tails' gate while
``vt`` is high, so the tails conduct within about a nanosecond and the
amplifier takes over. Running, ``vt`` sits about 0.1 V below ``vtg`` and the
follower is off.
