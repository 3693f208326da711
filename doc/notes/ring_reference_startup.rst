=====================================
ring tail reference with an amplifier
=====================================

Failure
-------

The first replica-biased tail reference used a PMOS-input amplifier that
drove the tails' gate so that the reference drain matched a follower on the
outputs' common mode, with 400 fF on the gate for the loop's dominant pole.
From power-up at tt the ring did not start within 6 ns, its swing stayed
below 1 mV and it drew 123 uA instead of 1.27 mA (``sens.py``, band 8,
code 512, range 2, schematic). With a start-up follower added, the ring's
current took 8 ns to settle at tt, and in the ``crossings`` bench the first
periods of every window differed from the mean by 3 to 5% slow and cold, so
the bench stopped. With four times the amplifier current the reference drain
settled 25 mV below its target slow and cold (range 3) and 77 mV below it at
ss with passives at 0.8 (range 0), while the ring's current still drifted by
2% a nanosecond (``settle2.py``, schematic).

Cause
-----

At power-up the DAC current lifts the reference drain to the supply, beyond
the amplifier's input range, and nothing lifted the tails' gate. Once
started, the loop was slew limited at a few millivolts a nanosecond, since
the amplifier's current had to stay small against the 400 fF for stability.
Slow and cold its output sat within 0.1 V of its tail node, so the output
device left saturation and the loop kept an offset.

Fix
---

The amplifier was replaced by a copy of the input pair stacked on the
reference device, its gate on the outputs' common mode through four
200 kohm resistors. The reference is again diode connected through that
device, so it needs no loop, and the ring starts within 2.5 ns slow and cold.
The reference drain then sits one pair Vgs below the common mode, as the
tails do.
