================================
ring supply sensitivity
================================

Failure
-------

The first cut of the ring moved by 1.28, 1.51 and 1.32 GHz/V at 4 GHz at tt,
ss and ff (``osc`` bench, schematic), against the 0.5 GHz/V that the
supply-jitter budget needs at every corner. With the flatter bias and the
wider ranges the same cell gave 1.27 GHz/V at tt at band 8, code 512 and
range 2 (4.09 GHz).

Sources
-------

Each source was measured at tt with ``sens.py``, a short run of the ``osc``
deck at band 8, code 512 and range 2 with the supply stepped by 5% either
way, on copies of the cell in which one group of devices was moved to a
separate, fixed supply. The runs are listed in the next table. The rows
marked amplifier are the first replica-biased reference, in which an
amplifier held the reference drain at the tails' level and the PMOS sources'
drain followed the supply with it (see ``ring_reference_startup.rst``).

.. list-table::
   :header-rows: 1

   * - Cell
     - Held on a fixed supply
     - Frequency (GHz)
     - Sensitivity (GHz/V)
     - Ring current over the step
   * - Before the fix
     - nothing
     - 4.09
     - +1.27
     - +2.4%
   * - Before the fix
     - the PMOS sources and their reference diode
     - 4.09
     - +0.78
     - +2.9%
   * - Amplifier
     - nothing
     - 4.19
     - -0.62
     - -0.1%
   * - Amplifier
     - the bank and fixed capacitors
     - 4.19
     - -0.46
     - +0.0%
   * - Amplifier
     - the latch loads
     - 4.19
     - +0.38
     - +0.9%
   * - Final cell, replica pair
     - nothing
     - 4.27
     - -0.32
     - +1.0%

With the amplifier the ring's current held within 0.1% over the step, so the
-0.62 GHz/V of that run is the share of the latch loads and the capacitors.
Holding the capacitors' supply removed -0.16 GHz/V of it, which leaves
-0.46 GHz/V to the loads. The PMOS sources' share is the difference of the
first two runs, and the tails' share is what remains of the first run. The
shares are given in the next table, taken from differences of these runs, so
they add up only to within a few hundredths.

.. list-table::
   :header-rows: 1

   * - Source
     - Before (GHz/V)
     - After (GHz/V)
   * - Stage tails' drain voltage
     - +1.40
     - about 0
   * - PMOS DAC and fixed sources
     - +0.49
     - +0.3 to +0.4
   * - Latch loads
     - -0.46
     - -0.46
   * - Bank and fixed capacitors
     - -0.16
     - -0.16
   * - Total, measured
     - +1.27
     - -0.32

Fix
---

The tail reference device now sinks the DAC current through a copy of the
input pair whose gate sits on the outputs' common mode, taken through four
200 kohm resistors and filtered by 20 fF. Its drain therefore sits one pair
Vgs below the common mode, as the tails' drain does, and both follow the
supply together, so the tails copy the reference at their own drain voltage.
The PMOS sources are left without cascodes. Their drain, the tails' gate, is
fixed to ground, so their current still rises with the supply, and that
share offsets most of the negative share of the latch loads. A cascode on
each source from ``pbias`` would remove it and move the total at tt to about
-0.8 GHz/V, so the sources stay uncascoded unless the loads' share falls. The
final cell's figures at each corner are in the ``osc`` runs of the README.
