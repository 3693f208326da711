=============================
pulsegen quadrant matching
=============================

Failure
-------

Each quadrant's pulse was shaped by its own three-input NAND and inverter.
The start of the pulse went through the NAND's NMOS stack and the
inverter's PMOS, and the end through the NAND's PMOS and the inverter's NMOS,
so a 15 mV offset on any of these devices moved one edge and not the other.
With a 15 mV threshold shift (``delvtrand``) on one device at a time, at tt
and 500 MHz in a development deck with the conditions of
``benches/refpulse.py``, the area of the pulse on ``inj_ip`` moved by +1.1%
for the inverter's PMOS, -1.2% for its NMOS and -3.1% for the NAND's
stopping PMOS (schematic). Matching as well as 16 repeated instances asks
for about a quarter of a single device's 3.3%, or 0.8%.

Fix
---

The pulse is now made once and shared. Each quadrant passes it to its
injection input through a pass gate of 4 and 4 fins, which carries both
edges through the same two devices and adds about 1 ps, and a 1-fin device
holds an idle output low. With a 15 mV threshold shift (``delvtrand``) on
one device at a time, at tt and 500 MHz in a development deck with the
conditions of ``benches/refpulse.py``, the area of the pulse on ``inj_ip``
moved as listed below (schematic).

.. list-table::
   :header-rows: 1

   * - Device shifted by 15 mV
     - Width (ps)
     - Area of the pulse
   * - none
     - 31.36
     -
   * - pass gate NMOS (quadrant's own)
     - 31.38
     - +0.09%
   * - pass gate PMOS (quadrant's own)
     - 31.35
     - +0.05%
   * - shared driver NMOS (all quadrants)
     - 31.09
     - -1.0%

A quadrant's own devices move its pulse by about 0.1%, well inside the 0.8%
that 16 instances would leave, so no device is repeated and no resistor is
needed. The shared devices move all four quadrants alike, which the slip
search's lock range absorbs.
