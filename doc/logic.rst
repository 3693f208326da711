==========
Hawq logic
==========

1. Operation
============

The logic is clocked by ``ckl``, the replica ring's output divided by 8, so it
runs from power-up and keeps running without the reference. Small domains
clocked by ``ref_clk`` and ``ckword`` hold the window counters and the
missing-edge toggle, and every crossing into ``ckl`` goes through a two-flop
synchroniser. Outputs to the analog blocks are registered on the falling edge
of ``ckl``, half a reference period away from the injection pulses.

After reset the replica runs at band 8 and code 512. In preset mode the bands,
base codes and detune are loaded from the preset inputs, injection is turned
on, the quadrant follows ``phase[4:3]``, and the replica's bang-bang loop
starts in acquisition. The loop is a proportional and integral filter on the
bbpd A decision followed by a first-order delta-sigma modulator into the
10-bit code. Its gains halve every 64 cycles once the decision has toggled,
from a proportional step of 64 LSB to the tracking gains (a proportional step
of 1/32 LSB and an integral step of 1/16384 LSB), which give a tracking
bandwidth near 1 MHz. The main ring's code waits at its preset during the
acquisition, then follows the integer part of the replica's integral code,
never its proportional dither or the modulator's toggling.

2. Flags
========

The flags are listed in the next table.

.. list-table:: Flags
   :header-rows: 1

   * - Flag
     - Set
     - Cleared
   * - ``lock``
     - Tracking has run 512 cycles with no count difference and no slip
     - A missing reference edge, a window-count difference of 2 or more, two
       unexpected bbpd B decisions within 64 cycles, or a replica that slips
   * - ``lor``
     - A missing reference edge once the replica tracks, within 4 reference
       cycles; codes and the integral are then held
     - After 64 good reference edges the replica is reacquired with the main
       ring's code held, tracking resumes, and ``lock`` qualifies again
   * - ``lost_lock``
     - Sticky, when ``lock`` falls for a count difference, a slip or a
       slipping replica
     - Reset

A slip of the main ring is seen directly: outside calibration ``det_sel``
selects the injected half, which bbpd B samples at the pulse centre, where its
value is constant while the ring is locked. The window-count comparison and
the slip check restart at every phase step.

3. Parts of the sequencer still to be built
===========================================

The calibration of the full sequence is not built yet. It must follow these
rules, each from a case of the design review.

* The band search runs on the replica, and the main ring takes the replica's
  band and searches only its base code, so that one replica code step moves
  both rings by the same share of frequency.
* The base-code search counts over 64-cycle windows, except its last three
  steps, which count over 512 cycles (0.2% of frequency) so that the main ring
  starts within its lock range. They run while the replica's loop settles.
* The centring trim averages the flip codes of both polarities of each half
  before it computes the quadrature error and the detector skew, so that an
  offset of bbpd B does not read as quadrature error.
