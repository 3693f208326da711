==============================
Hawq design review of the plan
==============================

The plan was read against the specification before design, and faults DR-1
to DR-8 were found with a concrete failing case each. A second reading added
cases R2-1 to R2-6. The first closed loop on transistors was then read in the
same way (DR-9 to DR-15), and so was the plan revised after it (DR-16 to
DR-20); their rows are in the second table. The corner circuits, the
fitted model and the two-run loop bench were read in the same way
(DR-21 to DR-33), and so was the plan revised after them (DR-34 to DR-38);
their rows are in the third table. The table holds every fault with its failing case, its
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
     - The last two base-code steps count over 256-edge windows (0.4%,
       inside the smallest lock range), overlapped with the replica loop's
       settling so that the lock-time budget stays below 8 us.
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
     - Each ring searches its own band (DR-16), both DAC gains are counted
       512 LSB apart, and their ratio scales the replica's code changes that
       the main ring follows.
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


.. list-table:: Faults of the first closed loop and of the revised plan
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-9
     - The bias current follows T/R, so at the four crossings the bands reach
       4.68 to 13.2 GHz or 1.06 to 3.84 GHz and 4.0 GHz is out of reach at
       all four. At the top setting ``ckl`` reaches 1.63 GHz, beyond the
       logic's 0.7 ns.
     - high
     - A current range of about x0.6 to x1.4 in at most four settings, chosen
       before the band, or a flatter bias; bands cover 3.1 to 5.0 GHz at
       every corner and crossing; the logic is timed for the fastest ``ckl``
       the search can choose.
     - A flatter bias with four current ranges and a tail reference whose
       fast state at high current is mended. The ``crossings`` bench runs the
       four crossings at ss and ff as the project's rows (range, overlap and
       pulse width), and the ``osc`` bench holds the range and overlap rows
       at tt, ss and ff. Both print the fastest ``ckl`` that the search can
       choose.
   * - DR-10
     - The ring's supply sensitivity is 1.28 to 1.51 GHz/V, because the
       tails' drain follows the supply and the PMOS DAC sources add 0.36
       GHz/V. A phase-domain run gives 18 to 24 ps peak to peak against the
       20 ps row.
     - high
     - A replica-biased tail reference held at the tails' drain voltage,
       cascoded PMOS sources, at most 0.5 GHz/V at every corner.
     - The ``osc`` bench prints the sensitivity at every corner, and the
       project's row ``ring_supply_sensitivity`` holds it to 0.5 GHz/V.
       The supply bench comes with the deskew stage.
   * - DR-11
     - Single-device binary DAC bits move by 34 to 39% under 15 mV, the
       negative detune half passes a mirror, and each base-DAC carry at a
       multiple of 64 jumps by about 29 LSB sigma.
     - high
     - Every DAC from one repeated unit with thermometer upper bits,
       degenerated or repeated; each detune sign sourced directly; detune LSB
       at most 1/64 of the smallest lock range; tracking within 10% of the
       lock range over 2% of drift.
     - Not landed. Resistor-degenerated unit DACs and the ``dac-seeds``
       target were built, but under the 20 seeds the rings' reference current
       spans 8 to 1134 uA, so no tracking or step figure exists yet
       (``ring_dac_units``, ``dac_seeds_target``).
   * - DR-12
     - 15 mV on one pair device or latch load moves a spacing by about 2 ps,
       and twelve such devices give about 7 ps sigma against the 8 ps row.
     - medium
     - Pairs, latch loads and tails matched as well as 8 repeated instances
       would.
     - The ``quad`` bench runs the main ring with its loads under 20 named
       seeds (``tests/cases/mismatch_seeds.txt``) at every corner. On the
       present ring it stops at tt on a seed whose ``ck90`` period does not
       settle in its window, so it gives no ``error_ps``. Matched stages are
       not landed (``ring_stage_matching``).
   * - DR-13
     - The divider loads I only, the selected tap adds a pin to one half, the
       replica's buffers drive 10 fF, the reference-path bench used an ideal
       20 uA source, and the loop bench started the rings by current kicks.
     - medium
     - Matched dummy loads, the bias cell in every bench, rings started from
       power-up or initial conditions.
     - The top netlist carries the dummy loads, 40 fF on the replica's
       buffers, a clocked dummy detector, the replica divider's reset from
       the IP's reset and ``pbias`` at both rings. The reference-path bench
       uses the bias cell, and ``make crossing-blocks`` runs it and the
       divider, detector and buffer at the four crossings. The loop bench
       starts the rings from the levels of a top-netlist run.
   * - DR-14
     - From preset codes the main ring locks by injection at a fixed code, so
       ``lock_ns`` does not involve the logic's loop, the lock rule accepts a
       drifting phase, the polarity check times the unbuffered reference, and
       the logic's power uses a default activity.
     - high
     - The run starts in tracking gains with the main ring following, lock
       needs less than 1 ps of drift over the hold, the polarity check times
       the detector's inputs, and the logic's power uses the run's activity
       at the corner's library.
     - The two-run loop bench with these rules, started from the top
       netlist's own tuning and levels, prints ``lock_ns``, the polarity
       check on the detector's pins with a margin for its sampling delay,
       and the power from the run's activity. The main ring still pulls in
       from the logic's load, and can be moving when the step comes, so the
       run does not yet start in lock (``loop_start_in_lock``).
       With bbpd A's outputs swapped by
       ``tests/faults/bbpd_a_outputs_swapped.patch`` on a copy, an earlier
       form of the bench gave ``replica_polarity_errors`` of 37 at tt and
       34 at ss with an unchanged ``lock_ns``; the patch is not yet a
       ``[[fault]]`` of the sign-off run (``fault_circuit``).
   * - DR-15
     - Acquisition and the hold exit test one reference edge in one ``ckl``
       cycle, which aliases beyond 1.6%, so the flags misfire from 4% off, a
       stopped ``ckword`` goes unnoticed, the main code loses drift across a
       reacquisition and chatters, and ``lock`` asserts with injection off.
     - high
     - Every frequency judgment on window counts, timeouts on both window
       marks, ``lor`` reset high, the main code following the integral with
       hysteresis, ``lock`` qualified by injection.
     - The logic testbench in ``tests/logic`` has a case for each failing
       case, and the bench passes all 116 of its checks.
   * - DR-16
     - With the main ring in the replica's band, its base DAC has 7.5% of
       room either way, while the rings differ by 5 to 13% sigma, so 20 to
       34% of parts set ``cal_fail``.
     - high
     - Each ring searches its own range, band and base code, and the
       replica's code changes are scaled by the counted DAC gain ratio.
     - Comes with the calibration sequence (``logic_band_search``,
       ``logic_dac_gain``).
   * - DR-17
     - A single injection device moves its charge by 3.3% or more under 15
       mV, so one quadrant's lock range differs by 4.7% sigma and a step near
       a crossing reaches 1.53 of nominal.
     - high
     - Injection devices and drivers matched as 16 instances would, and a
       second slip search in quadrant 1.
     - The pulse generator shares one pulse and passes it through a pass
       gate for each quadrant, which moved a quadrant's pulse area by about
       0.1% under 15 mV. Each injection source is a switch degenerated by a
       resistor. No seed run of the injection has been made yet, and the
       slip search comes with calibration.
   * - DR-18
     - With the calibration tap the 8 codes put the sampled edge on both
       sides of the flip point, so a legal step from code 3 to 4 drops lock.
     - high
     - Outside calibration bbpd B taps the injected half, and the slip window
       restarts on each phase step.
     - Covered by the logic testbench's walk and jump cases. The deskew
       bench's slip count comes with the deskew stage.
   * - DR-19
     - 40 MHz of injection bandwidth needs k = 0.50, but the measured curve
       gives k = 0.19 below the lock centre, so the ring's share grows to
       about 4.1 ps and the total to about 4.5 ps.
     - high
     - A raised to about 0.55 rad at tt, the budget taken at the worst code,
       and the model reporting jitter at every code.
     - The ``model`` bench prints ``rj_ps`` at the worst of nine detunes from
       -0.35 to +0.65 of the lock range, split by source. It misses 4 ps
       (``hawq:spec:random_jitter`` in ``signoff/pending``), mostly from the
       bias cell's noise in the tails, and A is 0.37 rad at tt
       (``ring_injection_strength``).
   * - DR-20
     - A one-ring deck costs 0.1 to 0.17 CPU minutes per simulated ns, so a
       16-cycle walk takes 135 to 230 CPU minutes a corner and the whole CI
       790 to 1,155.
     - high
     - Short holds read from the exponential approach, four parallel
       processes, degeneration rather than repetition, the two-run loop, no
       bench over 45 CPU minutes a corner, the whole CI below 400 CPU
       minutes.
     - CI prints the CPU time of every bench and corner. A 5 ps step with
       Gear integration moved the ring's frequency by 0.78% against 1 ps on
       the injection deck, so the decks stay at 2 ps (``loop_time_step``).


.. list-table:: Faults of the corner circuits and of the plan revised after them
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-21
     - The bias cell's noise reaches the ring tails unfiltered. It is 4.89 ps
       of the 5.48 ps model estimate at tt. At ``vt`` the noise is 33.8
       nV/√Hz at 20 MHz with the bias cell noisy and 3.6 without it.
     - high
     - An RC low-pass of ideal parts at each ring's ``nbias`` input, its
       corner in the tens of kHz and its capacitor returned to the rail the
       gate is referred to, bypassed during reset. None on ``vt`` or
       ``pref``.
     - The ``model`` bench's ``rj_ps`` by source at every corner. The filter
       itself comes with the redesign of the ring's bias and stands in
       ``signoff/pending`` (``hawq:spec:random_jitter``).
   * - DR-22
     - Single devices in weak inversion set both rings' currents. 15 mV on
       one device moves the tails by 24 to 34%, and over the 20 seeds the
       tails run at 0.26 to 2.19 of nominal.
     - high
     - Bias mirrors degenerated by about 0.1 V, core devices and equaliser
       as 8 instances, the ring's reference devices repeated or degenerated,
       so that each ring's current stays within 6% sigma and the ratio of the
       two within 8%.
     - The DAC-seed make target and the ``quad`` bench on every seed, both
       with the redesign of the ring's references (``ring_stage_matching``
       and ``dac_seeds_target`` in ``signoff/pending``).
   * - DR-23
     - Both DACs are binary single devices. Under 10 seeds base code 511 to
       512 steps −204 to +255 LSB, the detune LSB is L/22 to L/84, and the
       detune's negative sign goes through a mirror whose gain ratio spreads
       0.62 to 5.37.
     - high
     - A unipolar detune DAC with zero detune near mid-scale and an LSB of
       at most L/64 at every corner, and every DAC one degenerated source
       divided by an R-2R ladder.
     - The DAC-seed make target's worst step and carry, with the DAC
       redesign (``ring_dac_units`` in ``signoff/pending``).
   * - DR-24
     - Slow and cold at 0.665 V the NMOS DAC switches keep 16 to 30 mV across
       the units, which lose 41 to 65% of their current.
     - high
     - PMOS switches gated to vss, ``vt`` lowered, and at least 0.1 V across
       every source and cascode at every corner and crossing.
     - The ``crossings`` bench's least margin with its device, as a project
       row, with the DAC redesign.
   * - DR-25
     - One instance of each pair and latch device per stage gives about 7 ps
       sigma of quadrature error, 10.78 ps at ss over 15 seeds.
     - high
     - 8 instances of each, or a structure whose matching does not rest on
       single devices.
     - The ``quad`` bench on all 20 seeds at every corner
       (``hawq:spec:quadrature`` in ``signoff/pending``).
   * - DR-26
     - A is 0.315, 0.367 and 0.707 rad at ff, tt and ss. A switched resistor
       follows neither the pulse width nor the ring's charge.
     - medium
     - A fixed share of each stage's own tail current steered during the
       pulse, and a width that follows the ring's period (DR-37).
     - The ``model`` bench's injection run at every corner and the
       ``crossings`` bench's pulse figures (``ring_injection_strength`` in
       ``signoff/pending``).
   * - DR-27
     - The tracking proportional step of 2^-5 LSB moves ``ckl`` about
       0.02 ps a reference period against the replica's own walk of 2.85 ps
       a period. A logic bench with that walk dropped lock twice in 40,000
       cycles, and runs of 256 equal decisions read as slips.
     - high
     - Gains sized for about 1 MHz under the replica's fitted noise from the
       bang-bang linearisation, slips judged on window counts, and the
       bench's rings walking at the fitted noise with the main ring
       following ``det``.
     - Tracking gains of 4 LSB and 1/128 LSB a cycle (``doc/logic.rst``),
       slips on inexact reference windows, and the logic bench's rings
       walking at the fitted walk of the worst corner: no lock or track drop
       over 40,000 cycles at once and three times that walk, and the
       bandwidth measured under it. The bandwidth is 20 to 30 MHz, not the
       specification's 1 MHz (``logic_replica_bandwidth`` in
       ``signoff/pending``). The cocotb run against the model comes with the
       calibration sequence.
   * - DR-28
     - One lumped noise density per stage cancels the DC term of a
       differential ISF, so flicker upconversion is lost. The shared bias is
       added per stage in power, and the main code's steps are counted
       without the logic's hysteresis.
     - high
     - Each source keeps its sign in the ISF's DC term, the bias is one
       coherent frequency-modulation path, the ISF comes from 24 to 48 kicks
       of both signs, and the code steps use the logic's own gains and
       hysteresis as wander.
     - Known-answer tests in ``tests/test_model.py`` of a signed
       single-device ISF and of a coherent shared source. The ``model``
       bench prints ``rj_ps`` by source and ``wander_ps`` at every corner.
       With the bias counted as one path, ``rj_ps`` is 24.89 ps at tt
       (``hawq:spec:random_jitter`` in ``signoff/pending``).
   * - DR-29
     - The model's agreement is read while the main ring still pulls in
       from the logic's load, so 26.8% and 20.8% measure the pull-in.
     - high
     - The transistor run starts in lock, the model runs at the detune of
       the run's settled pulse phase, both responses are normalised to the
       step, and a frequency step is a second case.
     - The transistor run starts in lock, the model runs at the detune of
       the run's own pulse phase before the step, and both responses are
       compared from the first period after it, normalised to the step. A
       one-LSB main-code step in the same run is the second case.
       ``step_error_pct`` at every corner. The code step misses at ff
       (``hawq:spec:model_agreement`` in ``signoff/pending``).
   * - DR-30
     - The codes never move in the transistor run, so its lock is injection
       pull-in at fixed codes. A correction of the wrong sign (−22.9 ps at
       tt) passes, and the polarity check's delays of 1.25 ``ckl`` periods
       leave the replica 400 to 540 ps off its lock point.
     - high
     - Start in lock with a judged pre-step drift, the jump and the
       correction's sign and size judged, whole ``ckl`` periods in the
       polarity check, and a settling run whose main code must follow a
       drift.
     - The project rows ``loop_prestep_drift``, ``loop_step_jump`` and
       ``loop_correction`` at every corner, and ``lock_ns``. The polarity
       check's delays add up to whole ``ckl`` periods. The settling run's
       rows hold the main code's following. A planted slip of the follow
       path is caught by the logic bench; no fault is aimed at the settling
       run.
   * - DR-31
     - The settling run drops ``track`` 256 cycles after it starts, swings
       ``code_rep`` over about 140 LSB and passes, since only its last 200
       cycles are judged.
     - high
     - With the gains of DR-27 the run fails on any fall of ``track`` and on
       any code excursion beyond a few LSB after tracking, at a maximum step
       of 2 ps or less.
     - The project rows ``loop_settle_track``, ``loop_settle_excursion``
       and ``loop_settle_following`` at every corner, at a 2 ps maximum
       step with both rings drifting 4 LSB.
   * - DR-32
     - Figures read before the circuit settles or at the wrong setting: the
       osc bench's supply sensitivity 1.3 to 2.3 ns after a step and at
       range 2, the quad bench discarding every seed when one fails, stand-in
       loads on the injection inputs, a current kick to start the rings, and
       the logic's power from 1% of its pins.
     - medium
     - Settled and 20 MHz supply readings at the loop's range, every seed
       recorded with a 2 ps retry, real next stages, rings started by
       power-up or initial conditions, and the logic's power from a
       gate-level simulation with at least 90% of its pins annotated.
     - The logic's power comes from a gate-level replay of the transistor
       run's logic ports (``benches/logic_replay.py``), held by the project
       row ``logic_annotated``. The osc, quad, crossings and
       characterisation repairs come with the redesign of the ring's bias.
   * - DR-33
     - ``lock`` does not include the missing-edge detector's arm, so it can
       rise without the 8-cycle guarantee.
     - low
     - The arm is part of the lock condition.
     - The logic bench's case with an edge missing every 12 cycles during
       acquisition.
   * - DR-34
     - 100 pF at each ring's filter takes 3.7 to 5.9 µs to charge and some
       70 µs to settle after an early release, so lock needs at least
       10.7 µs against 8.
     - high
     - A small capacitor and a large resistor, or a fast-charge leg while
       bypassed, with the bypass released by a ``ckl`` counter whose time is
       in the lock budget.
     - The model's lock time from reset and a start-up run of bias and ring
       at ss, both with the filter and the calibration sequence.
   * - DR-35
     - Degenerated thermometer units still leave about 11% sigma a unit, a
       step of about 10 codes sigma at each segment boundary.
     - high
     - Every DAC one degenerated source divided by an R-2R ladder over all
       its bits, its output mirrored into the tail node, 9 bits of detune.
     - The DAC-seed make target's worst step and carry, with the DAC
       redesign.
   * - DR-36
     - Five binary steps over 196 to 295 codes a side cannot resolve the
       finer detune DAC, and eight onset and six flip steps bring the lock
       time to 8.2 µs.
     - high
     - Enough steps to resolve onsets and flips to one LSB, windows narrowed
       from the counted DAC gain and the model's A, and the range and band
       steps on 32-edge windows.
     - The cocotb run's ``lock_us`` at every corner and at 400 and 600 MHz,
       with the calibration sequence (``hawq:spec:lock_time`` in
       ``signoff/pending``).
   * - DR-37
     - A pulse width set by a delay biased from the ring's current fixes the
       charge, so A = 0.55 at tt would become 0.81 to 0.97 at ss.
     - high
     - The width is a fixed share of the ring's period, timed by a copy of a
       ring stage carrying the band bits on a scaled bank.
     - The ``model`` bench's injection run at 3.2, 4.0 and 4.8 GHz and the
       ``crossings`` bench's pulse figures, with the injection redesign.
   * - DR-38
     - One count on each of two 256-edge windows is 4.4% of the gain ratio,
       13 to 19% of the lock range over ±2% of drift, and "within one count"
       over 64 edges passes a replica 1.5% off.
     - medium
     - The gain ratio counted to about 1% (refined after lock where the
       budget cannot hold it), the sub-LSB remainder carried on the detune
       DAC, and replica lock judged on exact counts with the reference's
       mark sampled on the falling edge of ``ckl``.
     - Exact counts for the gears and ``track`` and the falling-edge sample
       of the reference's mark, in the logic bench. The gain ratio's count
       and the DAC-seed target's tracking error come with the calibration
       sequence and the DAC redesign.
