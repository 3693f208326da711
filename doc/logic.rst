==========
Hawq logic
==========

1. Operation
============

The logic is clocked by ``ckl``, the replica ring's output divided by 8, so it
runs from power-up and keeps running without the reference. The replica's
divider leaves reset with the IP's reset pin, never with the logic, and the
main ring's divider is released 8 ``ckl`` cycles after reset. Small domains
clocked by ``ref_clk`` and ``ckword`` hold a 64-edge window counter each and
the reference's missing-edge toggle. Every crossing into ``ckl`` goes through
a two-flop synchroniser whose first stage samples on the falling edge. Outputs
to the analog blocks are registered on the falling edge of ``ckl``, half a
reference period away from the injection pulses.

After reset the replica runs at range 1, band 8 and code 512, and ``lor`` is
high. Without ``preset`` the logic waits there with injection off, because the
calibration sequence is not built yet. With ``preset`` high the ranges, bands,
base codes and detune are loaded from the preset inputs, the replica's
integral starts at its preset code, and the replica's loop starts in its
tracking gains with the main ring following. Under ``preset`` the ranges,
bands, codes, detune, quadrant and injection enable carry the preset inputs
from reset on, not only from the load, so a ring started under ``preset``
runs at its preset codes from power-up. A transistor run can therefore start
in lock from the end state of a behavioural run.

Every frequency is judged on window counts. The end of each 64-edge window of
the reference and of ``ckword`` is synchronised into ``ckl``, where a 10-bit
meter counts the ``ckl`` cycles of the window. The reference window reads 64
when the replica is on frequency, and one count is 1.6% of frequency. The
meters are never restarted. No frequency is judged on whether one reference
edge fell in one ``ckl`` cycle, which aliases once ``ckl`` is more than about
1.6% off.

2. Ports
========

The inputs are listed in the next table. ``ckl``, ``ref_clk`` and ``ckword``
are asynchronous to one another, and the detector decisions and
``lost_lock_clear`` are synchronised into ``ckl``. The configuration and
preset inputs are sampled by ``ckl`` and must be held steady.

.. list-table:: Inputs
   :header-rows: 1
   :widths: 28 72

   * - Port
     - Description
   * - ``ckl``
     - Replica ring divided by 8, the logic's clock
   * - ``ref_clk``
     - Reference from the reference buffer
   * - ``ckword``
     - Main ring divided by 8
   * - ``rst_n``
     - Asynchronous reset, active low, released in each domain by its own clock
   * - ``dec_rep``
     - bbpd A decision, high when the replica is early
   * - ``dec_main``
     - bbpd B decision on the half selected by ``det_sel``
   * - ``en``
     - Enable. Low stops both rings and holds every domain in reset
   * - ``inj_en_cfg``
     - Injection enable
   * - ``phase[4:0]``
     - Phase code, whose two upper bits are the quadrant
   * - ``gain_ratio[7:0]``
     - Main ring's codes per replica code, unsigned with 6 fraction bits (64 is 1.0)
   * - ``lost_lock_clear``
     - High clears ``lost_lock`` (write of 1)
   * - ``preset``
     - Start from the preset inputs in tracking gains, which the ring
       controls carry from reset on
   * - ``preset_range_rep[1:0]``, ``preset_band_rep[3:0]``, ``preset_code_rep[9:0]``
     - Replica's range, band and base code, which is also its integral's start
   * - ``preset_range_main[1:0]``, ``preset_band_main[3:0]``, ``preset_code_main[9:0]``
     - Main ring's range, band and base code
   * - ``preset_det[8:0]``
     - Detune, with the sign in bit 8

The outputs are listed in the next table with their values in reset without
``preset``. Every output except ``ring_en`` leaves a flop clocked on the
falling edge of ``ckl``. Under ``preset`` a multiplexer behind those flops
puts the preset inputs on the ring controls until the load has reached the
flops. Its select changes once, on a falling edge of ``ckl``, between equal
values, because the preset inputs are held steady.

.. list-table:: Outputs
   :header-rows: 1
   :widths: 24 12 64

   * - Port
     - Reset
     - Description
   * - ``ring_en``
     - ``en``
     - Enable of both rings, the bias and the dividers, taken from ``en`` directly
   * - ``div_rst``
     - 1
     - Main ring's divider reset, released 8 ``ckl`` cycles after reset
   * - ``range_rep[1:0]``, ``range_main[1:0]``
     - 1
     - Current range of each ring, 0 lowest
   * - ``band_rep[3:0]``, ``band_main[3:0]``
     - 8
     - Capacitor band of each ring
   * - ``code_rep[9:0]``
     - 512
     - Replica's base code from the delta-sigma modulator
   * - ``code_main[9:0]``
     - 512
     - Main ring's base code
   * - ``det[8:0]``
     - 0
     - Detune. ``det[8]`` set lowers the frequency, ``det[7:0]`` is the magnitude
   * - ``quad[1:0]``
     - 0
     - Quadrant of the injection, the upper two bits of the applied phase
   * - ``det_sel``
     - 0
     - Half tapped by bbpd B, the injected half (``quad[0]``)
   * - ``inj_en``
     - 0
     - Injection enable
   * - ``lock``
     - 0
     - Main ring locked
   * - ``lor``
     - 1
     - Loss of reference
   * - ``lost_lock``
     - 0
     - Sticky record of a loss of lock
   * - ``track``
     - 0
     - Replica's loop in tracking gains with its last window exact

3. Replica loop
===============

The replica's loop acquires frequency first and phase second. A reference
window that reads two counts or more off the 64 edges starts a frequency
acquisition, and so does a window one count off during phase acquisition,
because the acquisition's proportional step of 8 LSB cannot hold a replica
that far off. Each window then steps the replica's integral against its error,
by 32 LSB a count up to 15 counts, or by 8 LSB when it reads one count off.
The acquisition ends when two windows in a row read exactly 64. At the
nominal DAC gain of 1 MHz per LSB at 4 GHz, 32 LSB is about half a count.

The phase loop is a proportional and integral filter on the bbpd A decision,
followed by a first-order delta-sigma modulator into the replica's 10-bit
code. Its gears are listed in the next table. A gear steps down every 64
cycles, but only when the decision has toggled at least twice in those cycles
and the last reference window read exactly 64, so a beat never brings the
loop to its tracking gains. Tracking (``track``) is declared only while the
reference windows read exactly 64.

.. list-table:: Gains of the replica's loop, in LSB of the replica's code
   :header-rows: 1

   * - Mode
     - Proportional step
     - Integral step per cycle
   * - Frequency acquisition
     - none
     - 32 or 8 per count, once a window
   * - Phase acquisition, first gear
     - 8
     - 1/4
   * - Tracking
     - 4
     - 1/128

The reference's window mark is sampled on the falling edge of ``ckl``, half
a period from the locked phase, so a tracking replica's window reads exactly
64 until its phase error reaches half a ``ckl`` period (1000 ps at 500 MHz).
A tracking window that reads any other count is therefore a slip of a whole
cycle, and it clears ``lock`` and starts a new acquisition. Runs of equal
decisions are never read as a slip, because the replica's own walk makes
long runs in lock.

3.1 Gains under the replica's walk
----------------------------------

The replica runs free between decisions, so its phase walks by its own
noise. The model bench fits the ring's timing spectrum as
S(f) = w / f\ :sup:`2` + c / f\ :sup:`3`. Over one reference period at
f\ :sub:`ref` = 500 MHz the walk has the variance

  sigma_w\ :sup:`2` = 2 pi\ :sup:`2` w / f\ :sub:`ref` +
  4 pi\ :sup:`2` c / f\ :sub:`ref`\ :sup:`2` ln(f\ :sub:`ref` / 2 MHz),

where flicker below 1 MHz is left out, because the integral tracks it. The
walk is that of the ring at 4 GHz, which is the replica's free-running
frequency at a 500 MHz reference. One LSB moves the replica's phase by
K\ :sub:`DAC` / f\ :sub:`out` / f\ :sub:`ref` a period, for a DAC gain
K\ :sub:`DAC` in Hz per LSB. The fitted figures of the model bench runs
``base_model_tt``, ``base_model_ss`` and ``base_model_ff`` (schematic, bias
cell unfiltered) are typed into ``tests/cases/replica_walk.txt`` and listed
in the next table. Flicker adds 0.26 ps in quadrature at ss and nothing
visible elsewhere.

.. list-table:: Replica's walk a reference period (model bench, schematic)
   :header-rows: 1

   * - Corner
     - White level (s\ :sup:`2` Hz)
     - DAC gain (MHz per LSB)
     - sigma_w (ps)
     - Phase per LSB (ps a period)
   * - tt
     - 2.05e-16
     - 1.383
     - 2.85
     - 0.691
   * - ss
     - 9.51e-16
     - 1.318
     - 6.13
     - 0.659
   * - ff
     - 1.49e-16
     - 1.447
     - 2.43
     - 0.724

A decision on an error of rms sigma_e has the gain 0.8 / sigma_e, so a
proportional step that moves the phase K\ :sub:`p` ps a period gives the
loop gain g = 0.8 K\ :sub:`p` / sigma_e a period. A first-order loop of
gain g holds the walk to sigma_e = sigma_w / sqrt(2 g), so
g = 1.28 (K\ :sub:`p` / sigma_w)\ :sup:`2` and the bandwidth is
g f\ :sub:`ref` / 2 pi. About 1 MHz (g = 0.0126) at ss would need
K\ :sub:`p` = 0.61 ps, or 1 LSB. That step leaves 333 ps rms at three times
the fitted walk, a third of the distance to a slip, and 2 LSB leaves 170 ps,
with which one logic bench run in three slipped within 40,000 cycles (ring
seeds 7919, 101 and 202). The tracking step is therefore 4 LSB, which leaves
94 ps at three times the walk.

At that step the loop gain nears the limit that the loop's latency sets. A
decision reaches the replica's code 6 reference periods after bbpd A takes
it (two synchroniser stages, the proportional and integral registers, the
modulator and the output flop), and a first-order loop with that delay is
stable only below g = 0.23. The linearised figures are therefore solved with
the latency and the integral in the loop: the error's spectrum is taken from
E / W = z\ :sup:`-1` / (1 - z\ :sup:`-1` + z\ :sup:`-7` G) with
G = g (1 + (K\ :sub:`i` / K\ :sub:`p`) / (1 - z\ :sup:`-1`)), and g and
sigma_e are solved together. ``tests/logic/loop_gains.py`` holds the
computation. The integral step of 1/128 LSB a cycle gives the integral a time
constant of K\ :sub:`p` / K\ :sub:`i` = 512 cycles, so a drift of several
LSB settles well within the loop bench's 3000-cycle settling run, and a
replica preset up to half a period from its phase pulls in before its
integral has moved the 4 LSB that would make it ring back. The figures at
the fitted walk and at three times it are listed in the next table.

.. list-table:: Replica loop at K\ :sub:`p` = 4 LSB, K\ :sub:`i` = 1/128 LSB a cycle (linearised with latency)
   :header-rows: 1

   * - Corner
     - Loop gain
     - Bandwidth (MHz)
     - Error (ps rms)
     - Bandwidth at 3 sigma_w (MHz)
     - Error at 3 sigma_w (ps rms)
   * - tt
     - 0.191
     - 29.1
     - 11.6
     - 14.1
     - 28.4
   * - ss
     - 0.108
     - 20.6
     - 19.5
     - 2.3
     - 94.3
   * - ff
     - 0.205
     - 29.9
     - 11.3
     - 19.1
     - 23.3

The bandwidth is far above the 1 MHz that the specification names, because
the fitted walk (bias cell unfiltered) is larger than the walk that the plan
assumed, and because the loop keeps a margin of three times it. It falls to
about 2 MHz at ss at three times the walk. The main ring follows only the
integral, so the proportional path's width reaches no output. The logic
bench measures the loop under the walk of ss, the corner with the most LSB
of walk a period (section 7).

4. Main ring's base code
========================

The main ring's code is its preset code plus the replica's integral change
since the preset, multiplied by ``gain_ratio``. It follows the integral
through every acquisition and never the proportional path or the modulator.
The code moves only when the target is at least 0.75 LSB away, and then
rounds to the target less a quarter LSB, so that an integral at rest near a
threshold cannot make it chatter. The code saturates at 0 and 1023.

The integral's change is taken every 8 cycles in sixteenths of an LSB and
multiplied by the ratio one bit a cycle, so that no adder in the path is wider
than the change itself. The scaled change is kept in quarters of an LSB, and
the main code lags the integral by 13 to 20 cycles, which is short against
the integral's time constant of 512 cycles in tracking.

5. Flags
========

The flags are listed in the next table.

.. list-table:: Flags
   :header-rows: 1
   :widths: 12 44 44

   * - Flag
     - Set
     - Cleared
   * - ``lock``
     - After 512 cycles of tracking with injection on, no count difference,
       no slip, a ``ckword`` mark in time, at least one window comparison,
       the missing-edge check armed, and the replica's decision toggling
       at least once every 64 cycles
     - Any of those conditions failing except the toggling, a replica
       window that is not exact, a missing reference edge, or a reset
   * - ``lor``
     - In reset, and when no reference mark arrives within the last window
       length plus two cycles (plus a quarter window during acquisition,
       whose code steps move ``ckl``)
     - When a whole reference window has been counted
   * - ``lost_lock``
     - When ``lock`` is cleared with the reference present
     - By ``lost_lock_clear``, or a reset
   * - ``track``
     - Replica in tracking gains with the last reference window exact
     - Otherwise

A replica preset in tracking gains far from its phase slews in on one
decision while its windows stay exact, so ``lock`` qualifies only while the
decision toggles at least once every 64 cycles. Once ``lock`` is asserted,
runs of equal decisions are legal under the replica's walk and never clear
it.

The main ring is judged on three checks. Its ``ckword`` window must read
within one count of the reference window, each compared whenever either ends,
and a ``ckword`` window must end within two reference windows of the last
one. A slip is a bbpd B decision against the quadrant's expected polarity
(high in quadrants 0 and 1) within 64 cycles of another. Outside calibration
``det_sel`` selects the injected half, whose sample at the pulse centre stays
on one side over a whole quadrant. The slip window restarts on every phase
step and blanks 8 cycles while the detector's pipeline still holds the old
quadrant. The count windows never restart.

Once the replica tracks and 16 reference edges have been seen in a row, a
reference edge missing from one ``ckl`` cycle clears ``lock`` within 4
reference cycles. The integral is frozen and every code is held until a whole
reference window has been counted. If no mark timed out meanwhile, the drop is
recorded in ``lost_lock``, because the reference was present (a replica that
slipped, or a gap of one or two edges). The replica then reacquires with the
main ring following, and ``lock`` qualifies again. ``lor`` clears as soon as
the window is counted, before ``lock`` returns, so that a failed reacquisition
does not read as a missing reference.

6. Phase walk
=============

The applied phase steps toward ``phase`` by one step every 16 ``ckl`` cycles,
the short way round and upward when both ways are equal, so a jump of several
steps is a walk. The quadrant and the detune change on the same edge. A jump
is applied at once only at a preset load. The detune comes from
``preset_det`` for every code until the detune table is built.

7. Verification
===============

The testbench ``tests/logic/hawq_logic_tb.sv`` closes both loops around
behavioural rings in Icarus Verilog, with a DAC gain of 2.5e-4 of frequency
per LSB, a 500 MHz reference and 1 ps rms of jitter at bbpd A. The main
ring's frequency follows its base code and its detune (1.5e-4 of frequency
per detune LSB, 1/64 of its lock range). The sequencing cases run on
noiseless rings. The walk and bandwidth cases put both rings at the DAC gain
of the worst corner of ``tests/cases/replica_walk.txt`` (ss, the most LSB of
walk a period) and make them random-walk from a seeded generator: the
replica at its fitted walk or at three times it, and the main ring at the
fitted walk (``doc/notes/logic_main_ring_triple_walk.rst``).
``tests/logic/run_logic_bench.py`` reads the walk file, solves the loop
linearised with its latency for the RTL's gains, passes both to the bench,
and prints every figure.

The results of its run in ``/work/runs/logic_final2`` (``signoff sim
signoff/hawq.toml logic --corner tt``, detector seed 17, ring seed 7919,
RTL) are listed in the next table. The bench took 1.66 CPU minutes.

.. list-table:: Logic bench results (RTL, seeds 17 and 7919)
   :header-rows: 1
   :widths: 60 40

   * - Case
     - Result
   * - Checks, failures, unknown outputs
     - 136, 0, 0
   * - Outputs under ``preset`` during reset, to the load and after it
     - at the preset inputs, none unknown
   * - Walk of 6.13 ps a period (ss), 40,000 cycles
     - 21.4 ps rms (linearised 19.5), worst 82 ps, no fall of ``lock``
       or ``track``
   * - Walk of 18.4 ps a period, 40,000 cycles
     - 103.0 ps rms (linearised 94.3), worst 543 ps, no fall of ``lock``
       or ``track``, locked 3254 cycles after the preset
   * - Tracking bandwidth at the walk of ss, 5 ps modulation
     - 18.4 MHz (linearised 20.6, tolerance 25%)
   * - Edge missing every 12 cycles during acquisition
     - ``lock`` low throughout, and never high without the arm in any case
   * - Missing edge to ``lock`` falling
     - 3 reference cycles
   * - ``lor`` after the reference arrives or returns
     - 135 and 127 ``ckl`` cycles
   * - Lock from both rings 4% and 10% off, either way
     - 1567 to 1784 cycles, replica within 14 ps at the lock edge
   * - Lock from nine starts across a band step (8.5% either way)
     - at most 2231 cycles
   * - Main code changes with the integral at 503.00 and 503.75
     - none in 20,000 and 10,000 cycles
   * - Main code across a reacquisition, 12 LSB of drift
     - 12 LSB at a ratio of 1, 9 LSB at 0.75
   * - Step of 3 LSB of both rings
     - followed without a lock drop, replica and main code moved by 3
   * - Steps of 10 and 20 LSB of both rings
     - ``lock`` cleared, ``lost_lock`` set, locked again
   * - ``ckword`` stopped, or 3.2% fast, to ``lock`` falling
     - 119 and 120 cycles
   * - 16-step jump, a step every 16 cycles for 4 turns, 32 single steps,
       7 jumps across quadrants and the wrap
     - no lock drop

8. Parts still to be built
==========================

The calibration sequence is not built yet. It must follow these rules.

* The range, band and base code of both rings are searched at once with
  injection off, each ring from its own window counter, over 64-edge windows,
  with the last two base-code steps over 256-edge windows.
* Both rings are counted at two codes 512 LSB apart, and their ratio becomes
  ``gain_ratio``.
* The detune search for the onset of slips and the centring trims average the
  flip codes of both polarities of each half before they compute the
  quadrature error and the detector skew.
* The detune of each phase code comes from a table of mean phase against
  detune, scaled by each half's lock range at each end.

The register block (APB) is not built either. ``gain_ratio``,
``lost_lock_clear`` and the preset inputs stand in for its fields.
