Ring tuning runs at ss and ff
=============================

The closed-loop bench finds its preset band and code in short tuning runs of
the ring with its loads. These runs started from the operating point with the
supply at its full value.

At ff the operating point failed: gmin and source stepping both gave up, with
the trouble at the enable inverter of the bias cell. At ss the operating point
converged on the ring's metastable point, with both outputs at 0.379 V. The
ring then needed about 5 ns to grow out of numerical noise, and the search read
noise crossings of a few millivolts as an 8.2 GHz tone and gave up.

The tuning runs now ramp the supply and the enable from zero over 1 ns and
start with ``uic``. A 0.1 V imbalance between ``ip`` and ``in`` at the start
was tried first and lost in the supply ramp at ss, where the ring in band 0
then sat at its metastable point for 9 ns. A 3 fC charge kick into ``ip`` at
1.5 ns, once the supply is up, stands in for the noise that starts a real
ring. A segment whose differential swing is below 0.1 V peak to peak is
reported as a ring that does not oscillate, whatever its crossings.

The slow growth seen at ss, about 0.9 ns for each factor of e in band 0 at
code 0, is the ring's own start-up margin there, and the ``osc`` bench
measures it from power-up without a kick.
