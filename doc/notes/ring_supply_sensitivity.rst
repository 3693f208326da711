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

Supply step at ss
-----------------

With the cascoded fixed source the ``osc`` bench still gave 0.775 GHz/V at
ss. With the bank's open nodes held at the outputs' level
(``ring_bank_settling.rst``) it gave 0.295 GHz/V there, with no other change
(commit eaa5281, schematic). The open nodes had been drifting through 1 Mohm
and clamping on the switch after every step.

What is left is mostly a transient. Development runs of the ``osc`` deck at
ss (range 1, band 8, code 512, supply stepped up by 5% at 9 ns) gave the
frequencies in the next table, read one period at a time.

.. list-table::
   :header-rows: 1

   * - Held on a fixed supply
     - Before the step (GHz)
     - Period across it (GHz)
     - About 1.3 ns after it (GHz)
     - 3.5 ns after it (GHz)
   * - nothing
     - 2.9933
     - 3.0584
     - 3.0032
     - 2.9921
   * - the buffers and the divider
     - 2.9929
     - 3.0821
     - 3.0059
     - 2.9913
   * - the bias cell
     - 2.9933
     - 3.0777
     - 3.0130
     - 3.0135

The tail of about 1 ns comes from the bias cell. After the step ``nbias``
rose by 1.4 mV and came back over 2 ns, and ``pbias`` crept by 6 mV. The
mirror's drain voltage steps with the supply and its amplifier corrects the
current only at the speed set by ``Cpg``. In the ring ``nbias`` sets the
reference current in weak inversion, so 1.4 mV moves it by about 3%. The
``osc`` bench reads its supply windows from 1.3 ns after each step, so part
of that tail is in its figure. Settled, the same deck moved by about
-0.04 GHz/V. Returning the common-mode filter capacitor ``Ccm`` to vdd made
``cm`` follow the step at once, but left the frequency unchanged, so the
capacitor still returns to vss.
