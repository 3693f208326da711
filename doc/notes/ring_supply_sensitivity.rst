================================
ring supply sensitivity
================================

Failure
-------

The first cut of the ring moved by 1.28, 1.51 and 1.32 GHz/V at 4 GHz at tt,
ss and ff (``osc`` bench, schematic), against the 0.5 GHz/V that the
supply-jitter budget needs at every corner. A tail reference held at the
tails' drain by a copy of the input pair brought tt to -0.32 GHz/V and ss to
+0.40 GHz/V, but ff stayed at +1.14 GHz/V.

Sources
-------

Each source was measured with short runs of the ``osc`` deck at range 1,
band 8 and code 512, with the supply stepped by 5% either way after 8 ns
and each window read over its last 2 ns. In some runs one group of devices
was moved to a separate, fixed supply. The runs are listed in the next
table. The current is that of the ring cell with its buffers and divider.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Held on a fixed supply
     - Frequency (GHz)
     - Sensitivity (GHz/V)
     - Current over the step
   * - Replica pair at a pair's density, slvt tails
     - ff
     - nothing
     - 3.19
     - +0.96
     - +7.6%
   * - Replica pair at a pair's density, slvt tails
     - ff
     - the PMOS sources and their reference diode
     - 3.19
     - +0.49
     - +9.2%
   * - Replica pair at a quarter density, rvt tails
     - ff
     - nothing
     - 3.11
     - +0.47
     - +6.1%
   * - Replica pair at a quarter density, rvt tails
     - ff
     - the PMOS sources and their reference diode
     - 3.11
     - -0.04
     - +7.5%
   * - Replica pair at a quarter density, rvt tails
     - tt
     - nothing
     - 3.22
     - +0.43
     - +6.1%
   * - Replica pair at a quarter density, rvt tails
     - ss
     - nothing
     - 4.23
     - +0.56
     - +6.8%
   * - Final cell, fixed source cascoded
     - tt
     - nothing
     - 3.15
     - +0.08
     - +4.9%
   * - Final cell, fixed source cascoded
     - ss
     - nothing
     - 4.19
     - +0.29
     - +6.2%
   * - Final cell, fixed source cascoded
     - ff
     - nothing
     - 3.01
     - +0.14
     - +5.9%

Cause
-----

The replica pair's drain is ``vt``, the tails' gate. At ff the tails'
drain sits within 0.1 V of ``vt``, so the replica pair was left with 31 mV
across it. It ran in triode and its source, the reference drain, followed
the supply by 8 mV for a 74 mV step, while the tails' drain followed the
common mode. The tails' channel-length modulation then came back as before.
With the replica saturated, what remained at every corner was the PMOS
sources' share, about +0.5 GHz/V, because their drain is ``vt`` and their
Vds grows with the supply.

Fix
---

The tails, the tail reference and the injection sources are rvt, which
raises ``vt`` by about 0.1 V, and the replica pair runs at a quarter of a
pair device's density. The common-mode sense resistors were cut from
200 kohm to 50 kohm, because the reference drain was still moving 10 ns
after power-up with the slower filter. The fixed source, 1574 of the
sources' fins at code 512, has a cascode from ``pbias``. An slvt cascode
was left with 0.07 V across it at ss with the supply 5% low, so it removed
only 0.08 GHz/V there. The lvt cascode keeps it saturated. The DAC's own
sources are not cascoded. The final cell's figures from the ``osc`` bench
are given in the README.
