==============================
Loop transistor run in lock
==============================

Failure
-------

The transistor run pulled in from the logic's load, so its phase was still
moving when the 45 degree step came, and a correction of the wrong sign
passed. The first run started in lock (``/work/runs/loop_try1_tt``, tt,
schematic) then stopped on two faults of its own before it printed its
figures.

1. bbpd A's polarity could not be judged: 1 early and 41 late decisions
   cleared the margins. The replica's ``ckl`` rose at 0.57 ns and then not
   until 5.2 ns, so the check's first delays, at the reference's rising
   edges 1 to 3 (4.7 to 9.7 ns), fell where ``ckl`` had no cycle to
   compare. Later the replica sat some 980 ps from the reference, within
   the margin of half a ``ckl`` period, where no decision is judged.
2. The main divider showed 6 miscounts. The logic holds it in reset until
   some 10 ``ckl`` cycles after ``ckl`` starts, and ``ckword`` first rose at
   24.3 ns, which the count, started after the check, covered.

Read again from the same run's waveforms with the polarity judgement left
out, the run gave a pre-step drift of 0.46 ps a cycle, a jump read back to
the first pulse of -32.3 ps, a correction of 28.4 ps (1.06 of the first
period's jump), ``lock_ns`` 24.0 and ``step_error_pct`` 7.6 (5.3 on the
phase step, 7.6 on the code step).

Causes and fixes
----------------

The preset codes now reach the rings from reset, injection is on from the
start, and the reference's first rising edge is placed where the main
ring's pulse lands on its lock phase at the loaded codes. The lock phase
comes from the characterisation's correction curve at the detune of the
loaded main code. The ring's edges up to the first pulse took three tries.

1. The second top run's own start (``loop_try1``): at ss that start is not
   settled, and its main ring still sped up by 3,300 ppm across the run's
   last 3 ns, so no regular edges lay near 2 ns.
2. A third top run from the second's end levels, which the loop run also
   starts from (``loop_try5``): the loop run's first pulse found the main
   ring 95 ps from its lock phase at tt and about 60 ps at ss. The two
   runs parted within the first nanosecond, before any reference edge
   (first periods of 205 against 257 ps at tt). The top run drove the
   ring's pins from bench sources with injection off and the main divider
   running; with the logic's levels from reset (injection on, divider in
   reset, ``loop_try6``) the ss run still started 60 ps off, its ring's
   first periods 173 against 188 ps, where they run from 160 to 260 ps
   over the first 1.5 ns.
3. The loop run's own deck without reference edges for 3.5 ns
   (``place.log``), which follows the loop run up to its first pulse at the
   cost of some 0.4 CPU minutes.

The polarity check's delays now add up to nothing: 0.5 ns at the
reference's rising edges 4, 6 and 8, and -0.75 ns at edges 10 and 11, so
the replica ends where it started and holds each of four offsets a quarter
of a ``ckl`` period apart for at least two cycles. Decisions are judged
only where ``ckl`` runs a regular cycle. The divider is counted from 5
periods after the step, as before.

The tt run left the main ring 56.0 ps behind the reference at its pulses
before the step, against the 49.9 ps that the curve gives at the loaded
detune (-0.098 of the lock range), so the first periods still closed on
their lock phase by about 1.5 ps a cycle. The model therefore runs at the
detune read from the run's own pulse phase (-0.004 there).

Results
-------

The runs of the loop bench with the placement from the loop run's own
deck (``signoff sim signoff/hawq.toml loop --corner C --out
/work/runs/loop_try7_C``, schematic, logic in Icarus, model for the last
row) give the figures in the table below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - First period's distance from the phase before the step (ps)
     - -1.4
     - 30.1
     - -3.7
   * - Drift before the step (ps a cycle; limit 1)
     - 0.13
     - -0.21
     - 0.25
   * - Jump read back to the first pulse (ps; -32 within 20%)
     - -32.98
     - -36.87
     - -32.24
   * - First period after the step (ps)
     - -26.84
     - -23.03
     - -27.99
   * - Correction and its share of the first period's jump (ps)
     - 26.93, 1.003
     - 22.76, 0.988
     - 27.65, 0.988
   * - ``lock_ns`` and drift over the held cycles (ns, ps)
     - 20.0, 0.57
     - 10.0, 0.65
     - 22.0, 0.31
   * - bbpd A's decisions judged early and late, errors
     - 2, 38, 0
     - 36, 2, 0
     - 46, 4, 0
   * - ``step_error_pct``, phase step and code step (%)
     - 3.8, 15.9
     - 5.5, 15.2
     - 4.2, 56.3
   * - CPU time of the transistor run, of the bench (minutes)
     - 15.1, 23.4
     - 12.1, 19.9
     - 19.4, 28.2

At ss the first pulse still finds the main ring some 30 ps from its lock
phase. Its frequency is still settling from the start: in the placement
run its periods run 255 to 263 ps between 2 and 3 ns, against 249 ps
settled, so no placement puts it in lock at 2 ns, and it closes on its
lock phase over the first five periods. At tt only two early decisions of
bbpd A cleared the margins, and at ss only two late ones, the least the
check accepts. The ff code
step is in ``loop_code_step_ff.rst``.
