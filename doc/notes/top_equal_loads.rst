=========================
Equal loads of both rings
=========================

Failure
-------

The divider loaded the I half of each ring and nothing loaded Q, so the
main ring's ck0 to ck90 spacing read 62.10 ps against 62.50 ps with no
mismatch. The replica's buffers drove 10 fF instead of the 40 fF lane load,
its dummy detector was never clocked, and its divider ran from power-up
without a reset.

Cause
-----

Each load was placed where its signal was needed, and the other half and the
other ring were not given a copy.

Fix
---

Each ring carries a second divider on qp and qn, held in reset so that it
never switches, whose input buffer matches the divider's load on ip and in.
The replica's buffers drive 40 fF, its dummy detector is clocked by ``pck``
as bbpd B is, and its divider is held in reset from ``rst_rep``, which the
IP's reset drives. Both rings take ``pbias`` from the bias cell. The tap
that is not selected still carries no detector pin, because the ring cell's
tap selector switches one half onto ``tapp`` and ``tapn`` only.
