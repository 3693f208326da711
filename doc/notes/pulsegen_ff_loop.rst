=====================================
pulsegen: lock time of the loop at ff
=====================================

Failure
-------

With the resistor-timed pulse generator the former loop bench (one
transistor run from preset codes at 2 ps steps, 20 held cycles needed) locked
33 ns after the 45 degree step at ff and held only 18 of the 20 cycles of its
run. With the starved generator the same bench had locked in 27.0 ns.

Measurements
------------

Both generators were run in the ``refpulse`` bench at ff, with the bias cell,
1 fF on each output, 500 MHz and quadrant 0. The new generator is the full
corner run (``signoff sim signoff/hawq.toml refpulse --corner ff``) and the
former one is the nominal case of the same script (``--quick``) on a netlist
that differs only in ``pulsegen``. Both are schematic figures, listed below.

.. list-table::
   :header-rows: 1

   * - Figure at ff
     - Starved generator
     - Resistor-timed generator
   * - Pulse width at half the supply (ps)
     - 33.2
     - 26.9
   * - Reference crossing to the pulse's rising edge (ps)
     - 35.3
     - 37.0
   * - Reference crossing to the pulse centre (ps)
     - 51.9
     - 50.4
   * - ``pck`` against the pulse centre (ps)
     - +0.70
     - +0.52
   * - Output that carries the pulse in quadrant 0
     - ``inj_ip``
     - ``inj_ip``

The pulse reaches the same output in both, and its centre moves by 1.5 ps,
which is under 3 degrees of the output. The width is the difference that
matters. It is 19% narrower at ff, so one pulse carries about 19% less
charge, the injection strength and the share of a phase error that one
pulse corrects fall by about as much, and the settling after a step takes
longer by the inverse ratio. The former bench's 27.0 ns scaled by 33.2/26.9
gives 33.3 ns, against the 33 ns that it measured. This is an estimate from
the width alone. The former loop bench was not run again with either
generator to confirm it, and the former generator's pulse inside the
injection deck could not be measured at ff, because that deck stops after
1.05 ns with "Timestep too small" at ``inj_en``
(``doc/notes/inject_ff_time_step.rst``).

The present loop bench ran at ff with the resistor-timed generator
(``signoff sim signoff/hawq.toml loop --corner ff --out build/runs/loop_ff``,
schematic). It runs 23 reference cycles after the step and needs 10 held
cycles. It gave ``lock_ns`` = 13.03 ns, a drift of -0.079 ps over the held
cycles, no miscounted divider cycle and no polarity error, so about 16
cycles were held. Its transistor run took 50.8 CPU minutes, and the whole
bench about 56.

Status
------

The lock at ff holds in the present bench, so the generator is kept. The
narrow pulse at ff (26.9 ps, 1.9 ps above the 25 ps floor) remains the
weakest point of the injection strength across corners
(``doc/notes/inject_strength_corners.rst``).
