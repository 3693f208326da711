==============================
Hawq design review of the plan
==============================

The plan was read against the specification before design, and faults DR-1
to DR-8 were found with a concrete failing case each. A second reading added
cases R2-1 to R2-6. The table holds every fault with its failing case, its
severity, the fix and the test or run that covers it. Where the covering part
is not built yet, the stage that adds it is named and the case stands in
``signoff/pending``.

.. list-table:: Faults of the plan
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - With one pulse every 8 output cycles the ring drifts between pulses,
       so the 8 edges of a reference period ramp over A·d. Their mean, which
       the samplers see, follows m(d) = asin(d) − A·d/2, and a linear detune
       gave steps of 0.45 to 0.76 of nominal inside a quadrant.
     - high
     - Deskew is defined on the mean phase of the 8 edges, A is held between
       0.35 and 0.75 rad, and each code's detune comes from the inverse of
       m(d) scaled by the measured lock range.
     - The loop bench measures the mean phase of the 8 edges (``hawq.measure``,
       tested in ``tests/test_measure.py``). ``make inject`` measures A from
       the slip onsets on transistors: 0.41 rad at tt. The model unit test of
       the per-pulse phase map and the deskew bench come with the model
       stage.
   * - DR-2
     - A detune scale set open loop from the counted DAC gain and a fitted
       injection constant is off by up to 25% at ss and ff, which pushes the
       step across a quadrant change outside 0.5 to 1.5.
     - high
     - The lock range is measured in codes from the onset of slips at both
       detune ends, and the detune table is scaled by it.
     - ``make inject`` reads the correction curve at tt on transistors; it is
       not a sine (the phase at the pulse moves +33 and −63 degrees at half
       the lock range either way), which is why the table must come from
       measured onsets. Slip search and trims come with the calibration
       stage. The model sweep of the injection constant and the deskew bench
       at ss and ff come with it.
   * - DR-3
     - bbpd B clocked by the pulse's leading edge decides 12 to 20 ps before
       the pulse centroid, so every trimmed centre is detuned and the spur
       reaches −24 dBc.
     - high
     - bbpd B is clocked by ``pck`` at the pulse centre, and the remaining
       skew is measured as the gap between the slip midpoint and the flip
       code of quadrant 0.
     - ``pulsegen`` places ``pck`` at the pulse centre (its skew is in the
       results table). The deskew and spur benches come with the deskew
       stage.
   * - DR-4
     - The ring scales as 1/(R·C) with the spread passives, so ff ran 1.40
       to 1.56 times faster in the lowest band, range_low failed, and a
       600 MHz reference at ss ended the band search in the last band.
     - high
     - The bands cover 3.1 to 5.0 GHz at every corner, the base DAC spans at
       least 25% in every band, a search may end in an end band, and
       calibration must succeed at 400 and 600 MHz.
     - The ``osc`` bench prints the band table, the DAC span and the code
       headroom at 3.2, 4.0 and 4.8 GHz at every corner. The ref_range row
       comes with the model stage.
   * - DR-5
     - A 15 mV threshold offset moves a device's current by about 15%
       whatever its size, so single-device tails and DAC bits give 10 to 21%
       ring mismatch and 7 to 14 ps of quadrature error, and a scaled DAC MSB
       makes a walk go backwards.
     - high
     - Each stage tail and the base DAC's upper bits are built from repeated
       instances of one unit, the main ring has its own base-code search, and
       the detune comes from a separate signed DAC.
     - ``cells/ring.sp`` is built that way. The 20-seed quadrature bench and
       the seeded calibration run come with the mismatch stage.
   * - DR-6
     - Sampling the reference with ``ckl`` aliases when ``ckl`` is slower, so
       the band search stepped the wrong way, and the missing-edge check and
       the lock flag fired on legitimate walks.
     - high
     - Window counters clocked by ``ref`` and ``ckword`` with their window
       ends synchronised into ``ckl``, a missing-edge check armed only once
       the replica is phase locked, and a loss-of-lock threshold of 2 counts
       that restarts at every phase step.
     - The logic's self-checking testbench in ``tests/logic`` covers the
       window counts, the missing edge and the count-difference flag. The
       walk and band-search cases come with the calibration stage.
   * - DR-7
     - At the measured simulation speed, a deskew bench that searched its
       trims on transistors needed 100 to 350 minutes a corner.
     - medium
     - Trims come from the logic run against the model, transistors confirm
       only the flips, walks hold each code at least 6 reference cycles at a
       5 ps step, and the loop bench falls back to the two-run form above 30
       minutes.
     - CI prints the CPU time of every bench and corner. The closed-loop
       bench takes more than 30 CPU minutes at ff (34.1 and 38.8 in two CI
       runs) and about 30 at tt (26.4 and 30.6; table in the README), and the two-run form is not built yet: it stands in
       ``signoff/pending`` as ``loop_two_run``.
   * - DR-8
     - The replica's top band at ff gives a ``ckl`` faster than the planned
       1.0 ns timing period, and the lock-time items did not add up.
     - medium
     - ``ckl`` is timed at 0.7 ns and ``ref`` at 1.6 ns, and the budget is
       stated as the sum of its items.
     - The flow rows come with the logic's OpenROAD stage.
   * - R2-1
     - A 64-edge window resolves 1.6% of frequency, but the main ring's lock
       range is 1% either way, so the base-code search can end with the ring
       slipping at zero detune and the slip search then finds no onset.
     - high
     - The last three base-code steps count over 512-cycle windows (0.2%),
       overlapped with the replica loop's settling so that the lock-time
       budget stays below 8 us.
     - Not built yet: comes with the band and base-code search of the
       calibration stage, and the lock_time and ref_range rows of the model.
   * - R2-2
     - An offset in bbpd B moves the flip codes of the four quadrants by
       +x, −x, −x, +x, which the trim reads as quadrature error, so the step
       between the last two quadrants ends at 0.35 or 1.65 of nominal.
     - high
     - Average the flip codes of both polarities of each half before the
       error and the skew are computed, and run the deskew bench with fixed
       mismatch seeds in every cell.
     - Not built yet: comes with the trims and the deskew bench.
   * - R2-3
     - With the main ring 1.5% off the reference it slips about once every
       11 reference cycles, which moves a 64-edge window count by less than
       the loss-of-lock threshold of 2, so ``lock`` stays high.
     - high
     - Outside calibration bbpd B samples the injected half, whose decision
       is constant in lock, and two unexpected decisions within a window
       clear ``lock`` and set ``lost_lock``.
     - The slip case of the logic testbench in ``tests/logic``.
   * - R2-4
     - With the outputs of bbpd A swapped, the 100 ns loop rows still pass,
       because from preset codes the main ring locks by injection while the
       replica's code hardly moves.
     - high
     - The loop bench judges every bbpd A decision after the 45 degree step,
       and the replica's code over every span that stays early or late,
       against the replica's actual phase error, and fails unless both move
       the correcting way and at least one early and one late span is seen.
       The reference is also stepped late and then early by two output
       periods, a quarter of a reference period to the replica, so the main
       ring holds its lock through the check (``doc/notes/loop_polarity_check.rst``).
     - The polarity check of the ``loop`` bench at every corner (figure
       ``replica_polarity_errors``), held to zero by the project's row
       ``replica_polarity`` in ``signoff/hawq.toml``.
   * - R2-5
     - Rings calibrated in adjacent bands differ by up to 8.5% in capacitance,
       so one replica code step moves them by different shares, and a 2%
       drift leaves the main ring 17% of its lock range off.
     - medium
     - The main ring takes the replica's band and searches only its base
       code.
     - Not built yet: comes with the band search, with a model case that
       calibrates mismatched rings and then ramps temperature and supply
       while walking the phase code.
   * - R2-6
     - Nothing defined what releases ``lor`` and the held codes after a
       missing reference edge.
     - medium
     - After 64 good reference edges the replica is reacquired with the main
       ring's code held, tracking resumes, slips are checked, and then
       ``lor`` clears and ``lock`` is asserted again.
     - The recovery cases of the logic testbench in ``tests/logic``, after
       one missing edge and after a long stop.
