==============================
ring DAC supply slew at a step
==============================

Failure
-------

The first resistor DAC held its supply node ``dac_top`` with an amplifier of
5 uA tail current and a 500 fF capacitor on the pass device's gate, which
kept the loop stable down to a 2 uA bleed at code 0. Its DC tables were
right, but in a transient from power-up the ring ran at 2.61, 2.61 and 2.61
GHz at codes 0, 512 and 1023 of band 11 (``benches/dac_seeds.py``, its
exponent run at tt, schematic): the DAC gave no current at all.

Cause
-----

The capacitor to vdd holds the gate at vdd through the supply ramp, so the
pass device starts off. The amplifier then slews the gate at 10 mV/ns and
needs about 30 ns to reach the 0.25 V of gate drive, against the 1 to 2 ns
that the oscillator bench holds each code.

Fix
---

A standing current of 384 LSB (2.5 kohm from ``dac_top`` to vt) keeps the
pass device's gain and the pole at ``dac_top`` high at every code, so the
gate capacitor shrinks to 100 fF and the amplifier's tail grows to 10 uA.
The gate now slews at 0.1 V/ns, and the same run gave 2.61, 2.93 and 3.40
GHz. The fixed source lost the same 384 LSB, so the ring's current is
unchanged.
