=====================================================
Slow acquisition with a window one count off
=====================================================

Failure
-------

With the acquisition's proportional step lowered from 64 to 8 LSB, a
replica started 2.13% slow locked only after 5211 cycles (logic bench run
``logic_final1``, band sweep, RTL), against at most 2128 before. Its frequency acquisition ended on
two exact windows about 45 LSB from the needed code. The following windows
read one count off, the gears stepped down whenever the last window
happened to be exact during the beat, and each entry into tracking slipped
and restarted the acquisition.

Cause
-----

A window one count off restarted the frequency acquisition only in
frequency mode. In phase acquisition it was ignored, while a proportional
step of 8 LSB cannot hold a replica 45 LSB off, so the decision beat
through the phase and the integral hardly moved.

Fix
---

During phase acquisition a window one count off returns the loop to its
frequency acquisition, which steps the integral by 8 LSB a count. The same
band sweep now locks within 2231 cycles at every start (run
``logic_final2``, noiseless rings, seed 17).

Status
------

Fixed.
