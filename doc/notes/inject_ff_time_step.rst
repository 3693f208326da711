=======================================
Injection run at ff: time-step collapse
=======================================

Failure
-------

The pulse-injection run (``benches/inject.py``) of the main ring alone ran at
tt and ss, but at ff both of its decks stopped with "Timestep too small",
ngspice naming the divider's reset net ``div_rst``: the run above f_out/8 at
7.21 ns and the run below it at 4.95 ns, 1 to 3 ns after the reset was
released.

What was tried
--------------

- The loop deck's solver options (``method=trap xmu=0.45 chgtol=1e-16
  itl4=100``), which cured the same failure of the closed loop at ff: the
  stop moved from 3.0 ns to the times above.
- A charge kick in place of an initial imbalance to start the ring, as in the
  tuning and loop decks: no change.
- 2 fF on ``div_rst``, ``inj_en`` and every other control net driven through
  1 kohm: the decks stopped at the same times to six digits, so the reset
  net's own time constant is not the cause.

Status
------

Open. The cause is not found. The run is a make target at tt (``make
inject``) rather than a bench of the sign-off run, because the specification
asks for the injection strength and the lock range at tt alone; its figures
at tt and ss stand in the README with the runs that made them.
