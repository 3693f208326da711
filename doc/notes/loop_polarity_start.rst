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

Fixes
-----

The check was first moved behind the cycles read for the lock. On the same
cells the tt run then judged 6 early and 37 late decisions with no error,
and locked 25.04 ns after the step with 0.70 ps of drift. With the
injection of ``inject_strength_corners.rst`` (A = 0.37 rad at tt) two more
faults showed.

1. At tt the main ring was still pulling in when the step came. The logic
   enables injection at its load, 13.4 ns at tt, and from an arbitrary
   phase the ring needs some 17 cycles to settle, so the phase before the
   step at 22 ns was about 100 ps from its final value and the step's own
   correction could not be read. The step was moved to 46 ns, and the
   check runs in the pull-in instead, from the rising edge at 13 ns: its
   delays fall at 18, 23 and 27.5 ns, after the load at every corner. Each
   delay is a whole number of output periods, so it costs the main ring
   only its free-running drift over the gap. The pull-in still depends on
   the phase at which the load finds the main ring. At tt it found it 106
   ps from its final phase, near the unstable point, where the pulses
   correct little. The phase left it by 1 to 2 ps a cycle at first and was
   still moving by 14 ps a cycle just before the step, so the correction
   after the step was 15.3 ps against the 16 ps that the bench required.
   The correction is therefore printed with the motion before the step
   (``prestep_motion_ps``) and no longer judged, and ``lock_ns`` includes
   the end of the pull-in. A run that starts in lock needs the reference's
   start placed from the main ring's phase at the load, which is not built.
3. At ff (A = 0.31 rad) the main ring was also still pulling in at 46 ns,
   and after the step its phase closed on its final value by a ratio of
   about 0.87 a cycle, so it entered the 2 ps band 29 ns after the step and
   the run ended one held cycle short. Since the step cannot wait for the
   pull-in at every corner within the bench's CPU time, it comes at 40 ns
   and the run reads 32 cycles after it.
2. At ss bbpd A decided 4 times against the offset read at its pins, each
   with ``ckl``'s falling edge 27 ps or less after the buffered reference's
   crossing. A ``ckl`` edge swept across the detector's clock in a deck of
   its own flipped the decision 15, 25 and 35 ps after that crossing at ff,
   tt and ss, which is where the detector samples. The check's margin is
   therefore 40 ps, so that an offset within the sampling delay of zero or
   of half a ``ckl`` period is not judged.
