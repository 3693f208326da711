===============================================
Main ring's code across a reacquisition
===============================================

Failure
-------

The main ring's code lost 10 to 18 LSB of drift across a reacquisition, and
it changed 851 times in 20,000 cycles when the replica's integral sat near an
integer.

Cause
-----

While the replica reacquired, the main code was held, and its offset from the
integral was taken again when it resumed, so the integral's change during the
reacquisition never reached the main ring. The code followed the integer part
of the integral, which toggles with the last bits of the integral when it
sits at an integer.

Fix
---

The main code is now the preset main code plus the integral's change since
the preset, scaled by the gain ratio, and it follows through every
acquisition. It moves only when the target is 0.75 LSB or more away, and then
rounds to the target less a quarter LSB, so it needs half an LSB back before
it returns. The earlier wait at the preset during the first acquisition is
gone, since ``lock`` is low during every acquisition. The ``drift_reacquire``
cases at gain ratios of 1 and 0.75 and the ``chatter`` case check this.
