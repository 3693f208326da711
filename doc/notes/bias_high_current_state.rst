==================================
bias second, high-current state
==================================

Failure
-------

Two versions of the bias cell settled at three to five times Iref. With
24-fin mirror devices and the 4-fin nbias diode as the core diode, a supply
ramp at tt settled at 104 uA (``biastran.py``, schematic, tt). With a
200 nm core and the amplifier sensing the mirror drains directly, the cell
started correctly, but a transient started from an over-current state
(``latchtest.py``) stayed at 62 uA at ss and 98 uA at tt.

Cause
-----

In both states the amplifier that equalises the mirror drains had its inputs
at 0.55 to 0.65 V. Its tail node then rose and its loads could no longer
hold the pair in saturation, so its output fell toward the tail node. A low
output turns the PMOS mirror on harder, which raises the core voltages
further, so the loop holds itself there.

The 40 nm core has a second weakness. The difference of the gate voltages of
the 4-fin and 16-fin devices grows almost linearly with current at ss and
125 C, nearly parallel to the resistor drop, so with the resistor at 0.8 of
nominal Iref is poorly defined (``fI.py``, schematic, the curves stay within
44 mV of each other between 57 uA and 155 uA).

Fix
---

The core now uses 200 nm devices (32 and 128 fins), whose curves cross once
with a clear margin at every corner and crossing. Equal shift resistors
(2.2 kohm) sit above the core diode and above the partner, so the mirror
drains stay at the nbias level while the amplifier senses ncore and xk,
about 45 mV lower. The amplifier tail mirrors the core current. Started from
the two over-current states above (``latchtest.py``), the final cell returns
to Iref within 5 ns at tt, ss, ff and the four crossings that were run.
