====================================
Loop polarity check before the load
====================================

Failure
-------

The ss run on the present ring and bias (``signoff sim signoff/hawq.toml
loop --corner ss --out build/s_loop_ss``) ended its transistor run but
gave no figures. bbpd A's polarity check judged the replica late at 34
edges and early at none, so it could not decide. None of its 34 judged
decisions was wrong, and the main ring locked 9.54 ns after the step
with a drift of 0.14 ps over the held cycles (read again from the same
run's waveforms).

Cause
-----

At ss the replica's divided clock ``ckl`` rose at 0.60 ns and next at
8.35 ns, and ran at the reset code (2.58 ns a cycle) until the logic
loaded the preset codes at about 15.8 ns. The check's three delays of
the reference, after the rising edges at 6, 11 and 15.5 ns, therefore
fell before the load, where the replica was either missing edges or
more than a ``ckl`` half period from the reference. After the load the
replica stayed late by 227 to 262 ps to the end of the run, and no delay
moved it. In the tt and ff runs ``ckl`` reached its 2 ns cycle at about
13.2 ns and 9.5 ns.

Fix
---

The check now follows the cycles that are read for the lock and the
power. The reference is delayed by 1 ns, 0.5 ns and 1 ns at the first,
third and fifth rising edges after them, and the run ends two cycles after
the last delay, 6.5 reference cycles (13 ns) longer than before. Each
offset of the replica is held for two cycles, so at least two decisions of
each sign are judged from any phase of the replica, the locked phase
included (``tests/test_loop.py``). The main divider's count is read only
up to the check, since a delayed reference edge leaves a longer period.

On the same cells the tt run then judged 6 early and 37 late decisions
with no error, and locked 25.04 ns after the step with 0.70 ps of drift
over the held cycles (``signoff sim signoff/hawq.toml loop --corner tt``,
24.3 CPU minutes for the transistor run).
