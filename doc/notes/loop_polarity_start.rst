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

Status
------

Not fixed. The delays must come after the replica's load at every
corner. Either the check follows the held cycles, with the lock and power
read before it, or the delays and the step are placed from the load,
which the run does not know in advance. Each costs some 6 reference
cycles of the transistor run.
