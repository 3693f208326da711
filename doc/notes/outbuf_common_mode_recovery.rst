==================================
outbuf recovery from ring start-up
==================================

Failure
-------

With a 2 Mohm feedback resistor, the outbuf bench that steps the ring's
common mode from 0.7 V to 0.35 V as a 0.4 V pp, 4 GHz sine starts
(schematic, ss) took 4.8 ns before the duty cycle stayed within 45 to 55%.
Two nanoseconds later the duty cycle was still drifting at 48%.

Cause
-----

The coupling capacitor passes the common-mode step to the gate, which drives
the input inverter to a rail. Until the gate is back near the threshold, the
only restoring current is the rail voltage across the feedback resistor, a
large-signal recovery time of about R times the gate capacitance. This is far
longer than the small-signal time constant, which the inverter's gain divides.

Fix
---

The feedback resistor was lowered to 1 Mohm. With the harder case of a
0.25 V pp sine, the same bench now settles in 2.6 ns at ss for a step from
0.7 V to 0.25 V and in 2.8 ns for a step from 0 V to 0.5 V. The pin load at 2 GHz rises to 0.62 fF at ff, still below 1 fF.
