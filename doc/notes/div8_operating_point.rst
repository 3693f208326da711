================================
div8 operating point, reset low
================================

Failure
-------

With rst tied low and a static input, as on the replica's divider, ngspice
could not find the operating point of div8. Gmin stepping and source stepping
both failed at tt, and the transient operating point failed as well.

Cause
-----

The self-biased input inverter holds its output at its own threshold, so with
no input the clock gate left clk1 near mid-supply. A TSPC toggle stage with
its clock at mid-supply is a three-inverter loop with only an unstable
operating point. Where the clock rests low instead, the output node of each
stage is held only by leakage, which is a poorly conditioned node for the
solver at ff (-40 C).

Fix
---

The squaring stage after the input inverter uses an slvt pull-up, which puts
its threshold about 30 mV above the self-bias point. With no input clk1 now
rests low and every stage stops in its precharge phase. The operating point then converges at
tt and ss with rst low, through source stepping. At ff it converges with rst
high at time zero, or with ``.option rshunt=1e10``, and not otherwise. A
clocked keeper on each stage output was simulated and did not help. The top
netlist must therefore hold the replica divider's rst high at time zero, for
example from the inverted power-on reset, rather than tie it to vss.

The threshold offset moves the clk1 duty cycle by about 3% at 11 GHz with a
0.25 V pp input (48.7% at tt and 47.7% at ss, against 51.1% and 51.4% without
it). The divided output is not affected, because each stage toggles on rising
clock edges only.
