===========================================
Lock monitors restarted on every phase step
===========================================

Failure
-------

A phase jump of 16 steps dropped ``lock``. With a step every 16 cycles the
count comparison never ran, because its windows restarted on each step. A
stopped ``ckword`` was never noticed, and ``lock`` asserted with injection
off.

Cause
-----

The phase code was applied at once, so a jump of 16 steps reversed the
injection in one cycle. The window meters and the comparison restarted on
every phase step to ride over the step's transient. Without a ``ckword``
mark no comparison was made, and nothing else looked for the mark. ``lock``
did not depend on the injection enable.

Fix
---

The phase code is walked one step every 16 cycles, the short way round. The
count windows never restart, and only the slip window restarts and blanks for
8 cycles on a step, since bbpd B taps the injected half, whose decision keeps
its polarity over a quadrant. A ``ckword`` window later than two reference
windows clears ``lock`` and sets ``lost_lock``, and so does injection turned
off. The ``jump16``, ``walk_fast``, ``walk_jumps``, ``word_stop`` and
``injection_off`` cases check these.
