=====================================
bias current at the crossings
=====================================

Failure
-------

With the constant-gm bias the ring's bands missed 3.1 to 5.0 GHz at all four
crossings, whatever the current range. The bias current, read from a copy of
``nbias`` after a 40 ns power-up (``biasop.py``, schematic), was as follows.

.. list-table::
   :header-rows: 1

   * - Case
     - tt
     - ss
     - ff
     - ss, -40 C
     - ss, passives 0.8
     - ff, 0.665 V, 125 C
     - ff, passives 1.2
   * - Constant-gm bias (uA)
     - 19.6
     - 21.7
     - 19.3
     - 13.3
     - 38.0
     - 31.7
     - 11.3
   * - Final bias (uA)
     - 20.0
     - 16.3
     - 25.3
     - 17.6
     - 25.7
     - 23.3
     - 16.4

At band 8 and code 512, with range settings of 0.6 to 1.4 of the former
current, the ring ran at 1.35 to 2.42 GHz slow and cold, 5.82 to 9.85 GHz at
ss with passives at 0.8, 5.77 to 9.81 GHz fast and hot, and 1.34 to 2.46 GHz
at ff with passives at 1.2 (range windows of the ``crossings`` bench run on
their own, schematic). About 2.7 to 5.5 GHz is needed there for the bands to
reach both ends of the plan.

Cause
-----

A constant-gm current follows T/R, so it rises with temperature and with a
low resistor. The ring itself also runs about twice as fast at 125 C as at
-40 C for the same tail current, and its frequency goes only as the 0.62 to
0.72 power of the current. The two effects add, and no four-step range
bridges the factor of 4 that was left between the crossings.

Fix
---

Resistors of 14 kohm from both amplifier inputs to ground add a Vgs/R part
to a smaller constant-gm part (``Rset`` 14 kohm), so that the sum falls
slightly with temperature and the 1/R term no longer dominates. The range
settings were widened to 0.6, 0.9, 1.3 and 1.6. A first sizing with 33 kohm
and 13 kohm left the core diode at 2 uA and 0.24 V. The amplifier's tail then
sat at 45 mV, the start-up detector no longer held ``st`` low (0.21 V at tt,
0.24 V at ff), and the output moved by 3% for a 5% supply step. The final
cell carries 3 uA in the core at tt, the detector has 16 fins, the amplifier
pair has 8 fins a side and its tail copies ``nbias``. Its output then moves
by less than 0.5% for a 5% supply step at every corner and crossing, and
``pbias`` now copies ``nbias`` so that it carries the whole current.
