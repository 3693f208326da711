==============================
ring fast mode at high current
==============================

Failure
-------

Started at its fastest setting (range 3, band 15, code 1023, detune +255)
the ring ran at 12.2 GHz slow and cold, 14.5 GHz at ss with passives at 0.8
and 19.8 GHz fast and hot (range windows of the ``crossings`` bench,
schematic). Stepped down from there slow and cold at range 3, it stayed fast:
band 0 at code 0 ran at 4.7 GHz, while the same range at band 8 and code 512
ran at 3.70 GHz when reached from range 0. Climbing from band 0 did not avoid
it either. Every window at code 1023 still sped up by 4 to 7% within its
1.5 ns, so the ``crossings`` bench at ss stopped with an unsettled period.

Cause
-----

The stages and latch loads were probed slow and cold at range 3 (ss models,
0.665 V, -40 C, passives at 1.2), with the ring started from power-up and
read over its last 1.5 ns. Both states are the normal quadrature mode, with
Q 88 to 91 degrees after I and about 0.9 V of differential swing. The
difference is in the tail reference, as the next table shows.

.. list-table::
   :header-rows: 1

   * - Start, setting
     - Frequency (GHz)
     - vt (V)
     - Reference drain vtx (V)
     - Tail node (V)
     - Outputs' common mode (V)
   * - Power-up, band 15, code 1023, +255
     - 12.19
     - 0.45
     - 0.017
     - 0.010 to 0.115
     - 0.28
   * - Power-up, band 8, code 512
     - 7.47
     - 0.41
     - 0.022
     - 0.016 to 0.135
     - 0.29
   * - Range 0 for 3 ns, then band 8, code 512
     - 4.16
     - 0.30
     - 0.066
     - 0.071 to 0.276
     - 0.34

The replica pair holds the reference drain one pair Vgs below the outputs'
common mode. The tails' drain, however, follows the higher of the two gates
and sits above that level for most of a cycle, so the reference drain was
at the bottom of the tails' swing. Slow and cold at range 3 this left the
reference device at 66 mV, at the edge of triode. The loop through the
common mode is then positive. A higher vt gives more tail current, a lower
common mode and a lower reference drain, and a triode reference device asks
for a still higher vt. The bias point that power-up reaches is the one with
the reference in deep triode, where the tails carry far more than the DAC
current.

Fix
---

The replica pair now runs at a quarter of a pair device's density
(768 fins), which lifts the reference drain by about 30 mV against the
tails' swing. The tails, the tail reference and the injection sources are
rvt, which raises vt by about 0.1 V. That keeps the replica pair saturated
at ff too, where its drain sat within 30 mV of its source before (see
``ring_supply_sensitivity.rst``). In the ``crossings`` run at ss slow and
cold, the ring started at its fastest setting ran at 5.41 GHz, and every
window that climbed from band 0 at range 3 settled, up to 5.37 GHz in
band 15 at code 1023 (schematic).
