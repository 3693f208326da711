=====================================
Injection run: detune centred at ss
=====================================

Failure
-------

The injection run (``signoff sim signoff/hawq.toml inject --corner ss``,
schematic, resistor-timed pulse generator, 2 ps trapezoidal steps) stopped
with "up run: no slip at 2.5% detune". The ring had locked in the run whose
reference lies above an eighth of 4 GHz, so no largest correction could be
read.

Cause
-----

The reference of both runs was set 2.5% either side of an eighth of the
4 GHz target. The band and code (10 and 476) come from the ring's own
tuning deck, which held the ring within 0.1% of 4 GHz, but in the injection
deck the same codes ran the ring free at 4.028 GHz. The up run was then only
1.8% above the ring, and at ss one pulse corrects up to about 60 degrees of
the output (from the down run's samples), which holds lock to about 2.1%
above the ring.

Fix
---

A short run of the injection deck with injection held off (to 14 ns) gives
the ring's free-running frequency, and both runs now set their reference
2.345% either side of an eighth of it. The bench prints this frequency as
``free_start_ghz``. It took about two minutes at tt and ff.
