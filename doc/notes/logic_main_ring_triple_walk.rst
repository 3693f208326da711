=============================================
Main ring's slips at three times the fitted walk
=============================================

Failure
-------

In the logic bench's first run of the ``walk_triple`` case both rings
walked 18.4 ps a period, three times the fitted walk of ss. ``lock`` fell
once in 40,000 cycles, on a slip of the main ring (two bbpd B decisions
against the quadrant's polarity within 64 cycles), while the replica's
window counts stayed exact and ``track`` never fell.

Cause
-----

The bench's main ring stand-in is injection locked with A = 0.5 rad. At
18.4 ps a period (26 degrees of the 4 GHz output) its own walk carries the
injected half's sample across the decision point within a quadrant. This is
the main ring's injection, not the replica's loop.

Fix
---

The walk cases keep the main ring at the fitted walk and put the multiple
on the replica alone, since they judge the replica's loop.

Status
------

Open for the main ring. A walk of three times the fitted one is far beyond
what the random jitter row allows, and the transistor benches judge the
main ring's injection.
