Closed loop at ff: time-step collapse
=====================================

The closed-loop deck ran at tt but stopped at ff within the first few
nanoseconds with "timestep too small". In the first case the open outputs of
the replica's four buffers rang to -22 V in the trapezoidal solver before the
step collapsed. With a 10 fF load on each of those outputs the deck ran on,
then stopped at 6 ns, and a damped trapezoidal rule (``xmu=0.45``) moved the
stop to 3.4 ns without a cause named by ngspice. Neither the bridge thresholds,
longer bridge and cosimulation delays, pin capacitance on the logic inputs,
``rshunt``, the Gear method nor a larger iteration limit alone removed it.
A 1 ps maximum step ran through the first 8 ns, at twice the CPU time.

The default charge tolerance ``chgtol`` of 10 fC is far above the charge held
by a node of a few femtofarads at 0.7 V, so the truncation-error control
accepted steps that were too long on the small nodes of the buffers and the
divider. With ``chgtol=1e-16`` and ``itl4=100`` the same deck ran through.

The loop deck now sets ``.option method=trap xmu=0.45 chgtol=1e-16 itl4=100``
at every corner. The replica's buffers keep their 10 fF loads, a quarter of a
lane load each, because an open output is not what the buffer was sized for.
