=====================================
ring supply step at ss, range 2
=====================================

Failure
-------

With the rvt tails, the quarter-density replica pair and the cascoded fixed
source, the ``osc`` bench gave 0.007 GHz/V at tt and 0.052 GHz/V at ff, but
0.775 GHz/V at ss, against 0.5 GHz/V (schematic). At ss the bench chose
range 2 and measured band 8 at code 538. The frequency of each supply
window is given in the next table, counted from the crossings that the run
printed.

=========  =================  =================
Window     Supply             Frequency (GHz)
=========  =================  =================
nominal    0.665 V            4.023
high       0.698 V            4.022
low        0.632 V            3.971
=========  =================  =================

The whole slope comes from the low window, 1.3% below the other two.

Runs
----

Short runs of the ``osc`` deck at ss (125 C, passives at 1.2) at range 2,
band 8 and code 538 were read over 2 ns windows at 6, 9, 12 and 15 ns from
power-up, the supply being 5% high in the second and 5% low in the third.
The ring ran at 4.63 GHz in the first window and 4.00 GHz in the last, both
at the nominal supply, with ``vt``, the reference drain and ``nbias``
unchanged to within 1 mV. The ring therefore still settles more than 10 ns
after power-up at ss, by something other than its bias. The high and low
windows gave 3.974 and 3.963 GHz, both below the last window. With the
bank resistors cut from 1 Mohm to 100 kohm the first window ran at 6.06 GHz
and the other three at 4.152, 4.084 and 4.135 GHz.

Status
------

Open. The settling at ss was not traced to a node, and the bank-resistor
change was not kept. The ``osc`` supply run steps the supply about 17 ns
after power-up and 2.8 ns after the band step, so a drift of this size moves its
figure by several tenths of a GHz/V. The next runs should probe the open
bank nodes and the stage outputs' common mode over the first 30 ns at ss.
