=======================================
Loop characterisation: free ring at ss
=======================================

Failure
-------

With the present ring and bias cells the loop bench stopped at ss in the
model's characterisation, before any top run. The injection run reads the
ring's free-running period between 4.5 ns and 7 ns, and its two halves
gave 4.0367 GHz and 4.0232 GHz, a change of 0.33% against the 0.1%
allowed (``signoff sim signoff/hawq.toml loop --corner ss`` on the merged
cells).

Measurements
------------

The same injection deck was run at ss with the injection held off, to
16 ns (band 12, code 487, schematic). The frequency over each nanosecond
is listed below.

.. list-table::
   :header-rows: 1

   * - From (ns)
     - Frequency (GHz)
   * - 4
     - 4.0798
   * - 5
     - 4.0319
   * - 6
     - 4.0217
   * - 7
     - 4.0193
   * - 8
     - 4.0194
   * - 9
     - 4.0205
   * - 12
     - 4.0224
   * - 15
     - 4.0249

Cause
-----

After the start-up, in which the ring ran at 5.7 GHz around 3 ns, its
frequency fell by 1.4% between 4 ns and 6 ns and by 0.06% between 6 ns
and 8 ns. The ring's tail node and ``nbias`` had reached their final
levels within 1 mV by 5 ns. The slow rise after 8 ns is the open bank
node of band bit 3, which charged from 0.47 V to 0.56 V through its
1 Mohm over the run.

Fix
---

The injection run reads the free-running ring between 6 ns and 8.5 ns and
enables the injection at 8.5 ns, which adds 1.5 ns to the run at every
corner. The tuning deck still reads its spans from 4.5 ns, where the free
ring at ss ran up to 0.3% above its later frequency. The loop's top runs
measure both rings in the top netlist and move the preset codes by their
offset from the tuning curve, so the loop does not depend on it.
