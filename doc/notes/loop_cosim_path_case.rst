=====================================
Loop bench: capitals in the run path
=====================================

Failure
-------

A sign-off run on a clean clone under ``/tmp/ciA`` stopped the loop bench
at every corner in its settling run: the replica's phase ended 819 ps from
its final value. The same deck had settled in a run from the working tree.

Cause
-----

The cosimulation's model line passes the compiled logic by its absolute
path in ``sim_args``. ngspice lowered the line, so the logic was looked up
under ``/tmp/cia`` and could not be opened, and the rings ran without it
(``settle.log``: "Unable to open input file").

Fix
---

None in the bench yet. Runs are made from a folder whose path has no
capitals, as the project's working trees and CI's clones are.
