========================================
Lock during a preset replica's pull-in
========================================

Failure
-------

After the slip rule moved to the window counts, a replica preset in
tracking gains 800 ps from its phase, with a 5 LSB frequency error, asserted
``lock`` 637 cycles after the load while its phase error was still 189 ps
rms over the next 500 cycles (trial gains of 2 LSB and 2^-7 LSB, noiseless
rings, seed 17). The logic bench's ``acquire_sweep`` case failed on it.

Cause
-----

A tracking replica's window reads exactly 64 while its phase error stays
within half a ``ckl`` period, so a replica that slews in at its proportional
step keeps exact counts. ``lock`` qualified on 512 cycles of exact counts
and healthy monitors, which the slew outlasted.

Fix
---

``lock`` also qualifies only while the replica's decision toggles at least
once every 64 cycles. A run of equal decisions restarts the qualification
but never clears an asserted ``lock``, since such runs are legal under the
replica's walk. With the present gains the same start locks after 943
cycles with 7.8 ps rms of phase error, the proportional step's limit cycle
(run ``logic_final2``, noiseless rings, seed 17).

Status
------

Fixed.
