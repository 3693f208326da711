=================
Logic preset load
=================

Failure
-------

A preset in tracking gains put the replica's code one LSB below the preset
from the first cycle after the load, and the main ring's code followed it
down by one. For one cycle the replica's code also fell by 64 LSB (436 for
a preset of 500 in the logic bench). The loop bench's transistor run
therefore started both rings a code away from the settling run's end
codes.

Cause
-----

The integrator and the proportional path register their step a cycle
ahead of the adder. In the load cycle that step was still sized by the
acquisition gains (2^16 and 2^22 of 2^-16 LSB), which the load replaces
only from the next cycle, so the first cycle after the load applied an
acquisition step to the loaded value.

Fix
---

A load clears the registered steps of the integrator and of the
proportional path, so the first cycle after it takes no step. The logic
bench case ``preset_codes`` loads 500 and 520 on a replica that needs
exactly 500, and checks both codes after the load and the replica's code
over the next 200 cycles (within one LSB, and a mean within a quarter
LSB). Before the fix it read 499 and 519.
