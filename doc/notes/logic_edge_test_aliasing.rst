==============================================
Frequency judged on one reference edge a cycle
==============================================

Failure
-------

With a preset 4% off, the sequencer stayed in its hold state with ``lor``
high although the reference was present. At 10% off it asserted ``lock``
with the replica unlocked. A step of 0.5% of both rings set ``lor`` and never
``lost_lock``, and with no reference at reset ``lor`` stayed low.

Cause
-----

Acquisition, the hold exit and ``lor`` all used the test of whether one
reference edge fell in one ``ckl`` cycle. The test aliases once ``ckl`` is
more than about 1.6% off. A beat that toggles the bang-bang decision also let
the gears step down, so the loop reached its tracking gains while still
beating. The main divider was released by the reference, and ``lor`` reset
low and was set only by a missing edge once the replica tracked.

Fix
---

Every frequency judgment now uses the 64-edge windows of the reference and of
``ckword``, counted in ``ckl`` by 10-bit meters. A window two counts or more
off starts a frequency acquisition on the replica's integral, and the gears
and the tracking flag need the last window within one count. ``lor`` resets
high, is set when no reference mark arrives within the last window length
plus two cycles, and clears once a whole window has been counted. The
missing-edge test is armed only while the replica tracks, and what follows
it is decided on the next whole window. A lock drop with the reference
present sets ``lost_lock``. The main divider is released eight ``ckl`` cycles
after reset. The logic bench's ``no_reference``, ``acquire_far``,
``band_sweep`` and ``step_half_percent`` cases check these. The previous RTL
fails all four.
