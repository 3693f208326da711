=========================
ring bank open-node level
=========================

Failure
-------

An open switch of the capacitor bank left its node on 1 Mohm to the
supply, a time constant of about 18 ns at tt and 26 ns at ss for the
largest capacitor. After power-up or a band change every deck drifted until
those nodes settled, by up to 0.8% at ss (4.035 to 4.066 GHz between 3 and
23 ns), so the loop decks had to start them from initial conditions
(``loop_bank_settling.rst``). The node settled at about 0.96 of the supply
and rode above it on every cycle, with the open switch conducting on the
peaks.

Cause
-----

A resistor from an open node to a fixed level loads the output with about
its own conductance, because the bank capacitor's reactance at 4 GHz is only
2.2 kohm. The resistor therefore had to stay near 1 Mohm, and the node could
only settle as slowly as that resistor allowed. The level it settled at was
set by the switch clamping the peaks against the resistor's pull-up.

Fix
---

The resistor now sits across the bank capacitor, from the output to the open
node, in series with an slvt switch driven by the band bit. Across the
capacitor only the parasitic divider of the open node drops, a few percent of
the swing, so the output sees a small fraction of the resistor's
conductance. The resistor is 10 kohm for the largest capacitor and doubles
for each smaller one, and the switch fins scale with the capacitor, which
gives about 0.3 ns at ss. The open node sits at the outputs' common mode and
follows them, so its peaks stay below the supply and the open switch is off.
With the band bit low the series switch is off, and the closed switch holds
the node at the supply as before.

The next table gives a development run of the ``osc`` deck at ss (125 C,
0.665 V, passives at 1.2, schematic) at range 1, code 512, where bit 3 of
the bank was opened at 22 ns by a step from band 7 to band 8. Each row is
read over one nanosecond.

.. list-table::
   :header-rows: 1

   * - Window after the step (ns)
     - Frequency (GHz)
     - Open node, mean (V)
     - Open node, peak (V)
   * - 0 to 1
     - 3.566
     - 0.534
     - 0.787
   * - 1 to 2
     - 3.0033
     - 0.433
     - 0.551
   * - 2 to 3
     - 2.9936
     - 0.426
     - 0.534
   * - 3 to 10
     - 2.9932
     - 0.425
     - 0.533

The first window holds the band change itself, in which the switching of the
bank disturbs the swing for about a nanosecond. From the second window on
the peaks stay more than 0.1 V below the supply. A first cut with a
two-fin series switch for every bit gave about 0.7 ns, because the switch,
with its gate at the supply and its source at the common mode, has only
0.24 V of gate drive at ss.

The hold switches add their own capacitance to an open node, so the top band
came down. At ss the ``osc`` bench gave 2.11 to 6.92 GHz against 2.14 to
7.40 GHz before, with 75.9% overlap, and the supply sensitivity fell from
0.775 to 0.295 GHz/V (schematic, commit eaa5281).
The ``crossings`` run at ss on the same commit reached 5.01 GHz slow and
cold at range 3, band 15 and code 1023, against 5.37 GHz before and the
5.0 GHz the frequency plan needs, so that crossing is left with 0.3% of
margin. Fewer fins on the hold switch of bit 3 would give some of it back at
the cost of a slower open node.
