================================
Timing of the main code's follow
================================

Failure
-------

The first follower multiplied the integral's change by the gain ratio in one
cycle. A synthesis of the RTL with the stock flow's ABC speed script on the
slow RVT cells, checked by OpenSTA at the 0.7 ns that ``ckl`` is timed at,
gave a setup slack of −179 ps before placement, against +40 ps for the logic
before the change. Splitting the ratio into two 4-bit partial products still
left −170 ps, in the 26-bit sum of the partial products.

Cause
-----

A 17 by 8 bit product and any sum wider than about 17 bits take more than
0.7 ns on slow cells. In the same synthesis the proportional adder and the
integrator's masks lost their slack too, and they regained it once the
follower was changed, so ABC appears to map the whole logic against its
slowest path.

Fix
---

The follower takes the integral's change every 8 cycles and applies the ratio
one bit a cycle, lowest bit first, halving its sum at each bit, so no adder is
wider than the change. The target, the move decision and the code update are
a stage each, and the window mark limits leave registers. The same estimate
now gives +22 ps. The main code lags the integral by 13 to 20 cycles, and the
logic bench's drift, chatter and reacquisition cases pass unchanged.
