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

Detector clock at ff
--------------------

With the former ring and bias cells the first top run at ff lost its
trapezoidal step at the first reference edge, and the bench fell back to
Gear's rule for the whole corner. The model bench's injection run and the injection bench
lose it at ff as well, ngspice naming ``refp``, ``inj_en`` or ``div_rst``.
The stops below were reproduced at ff, and the last two decks were run
again with every node saved, so that the last 14 to 16 time points could
be read.

.. list-table::
   :header-rows: 1

   * - Deck
     - Stop
     - Named node
   * - Second top run, former ring, bias and generator
     - 5.059 ns
     - ``refp``
   * - The same deck with the present ring
     - 1.060 ns
     - ``refp``
   * - Model bench's injection run, present cells
     - 8.783 ns
     - ``inj_en``

In both dumped decks the named node was quiet (``refp`` held 0.475 V and
``inj_en`` the supply), and the stop fell while ``pck`` rose, in the
detectors that it clocks. ``pck`` first dipped to -28 to -34 mV, the
detector's ``ck`` fell to -35 to -37 mV, its ``ckb`` rose to 0.754 to
0.765 V against the 0.735 V supply, and its ``tail`` reversed direction at
4 of the last 13 steps over 92 to 131 mV, with steps of 1.3 to 1.8 ps. Each
of these nodes holds the wire load alone (0.12 fF at ff) with the gates
and overlap of lvt devices, so its time constant is a small fraction of
the step. The trapezoidal rule does not damp such a node, and the
truncation test then cut the step until it collapsed. The injection
bench's own stop came 5 ps after ``pck`` rose as well
(``inject_ff_time_step.rst``).

The following variants of the second deck ran its whole 7 ns.

.. list-table::
   :header-rows: 1

   * - Variant
     - Result
   * - 2 fF on the detector's ``tail`` in a copy of the cell
     - ran to 7 ns
   * - ``xmu=0.3`` in place of 0.45
     - ran to 7 ns, both rings 0.68% faster (4.0479 GHz against 4.0205 GHz)

A stronger damping is no cure. It moves the rings by more than their lock
range, and the model bench's injection run with ``xmu=0.3`` stopped
earlier, at 3.63 ns. The load on ``tail`` is a change of the cell and was
tried only in a copy. The driver of ``pck`` is sized in its comment for
1.5 fF but sees two detector clock pins of some 0.2 fF each and its wire.

With the present cells both top runs at ff ran with the trapezoidal rule
(``signoff sim signoff/hawq.toml loop --corner ff --out build/s_loop_ff``,
``integration_gear = 0``), in which the injection is off. The loop run
that followed lost its step at 17.558 ns, ngspice naming
``xhawq.xbias.enb``. That is 52 ps after the reference's rising edge at
the IP's pins (17.505 ns), where ``pck`` rises at ff (the pulse centre
lies 50.4 ps after the reference's crossing in the ``refpulse`` bench).
Whether a run survives every rising edge of ``pck`` is a matter of where
its steps fall. The loop run is therefore run again with Gear's rule at
the same step when the trapezoidal rule loses its step, and the bench
prints ``loop_gear``. Where the characterisation's injection run, which
has the same pulse generator and detector, already needed Gear's rule,
the top runs and the loop run start with it, so that no trapezoidal loop
run is spent and both share their numerics. The bench prints
``characterisation_gear``. The cure for the cause lies in the detector and
in the load of ``pck``.

Fix
---

The kit's models carry no source or drain junction capacitance, so a node
that only diffusions touch holds its wire load alone. bbpd's ``tail`` now
carries 2 fF for the diffusion of the 14 fins on it. With that load the ff
loop run and its characterisation ran with the trapezoidal rule from start
to end (``characterisation_gear`` and ``loop_gear`` 0), and the whole bench
took 41.5 CPU minutes at ff (``signoff sim signoff/hawq.toml loop --corner
ff``). At the four crossings the detector still decides within 125 ps
(``make crossing-blocks``). The Gear fallback stays in the bench for a
step that is lost elsewhere.
