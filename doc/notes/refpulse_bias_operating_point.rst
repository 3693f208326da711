=========================================
refbuf and pulsegen bench operating point
=========================================

Failure
-------

At ss process and -40 C the bench's operating point failed with NaN on
nbias, and the transient stopped at its first point. ngspice still exited
with code 0 and ran the rest of its control block, and the measurement then
read the output file of an earlier run. That gave a wrong pulse height of
0.74 V at 0.665 V supply.

Cause
-----

nbias is made, as the bias cell's diode will be, by an ideal 20 uA source
into a diode-connected 4-fin lvt device. At -40 C the diode conducts almost
nothing at the solver's first guess, so the Newton step on nbias is huge and
the device model returns NaN. Gmin and source stepping did not recover it.

Fix
---

The bench sets ``.nodeset v(nbias)=0.4``. Each run now deletes its output
file first, and the figures are read only if the file exists and its last
time point is the stop time.
