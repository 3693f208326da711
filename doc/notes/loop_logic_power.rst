==============================
Loop logic power and pin loads
==============================

Failure
-------

The logic's share of ``power_mw`` first came from OpenSTA with its default
activity (0.1 on the data inputs) and the typical Liberty at every corner,
and the logic's input pins carried no load in the loop deck. The
synthesised netlist puts 144 fF of flop clock pins on ``ckl``.

Once the cosimulation wrote a VCD of the RTL, OpenSTA read it on the
synthesised netlist and annotated 115 of its 11,304 pins (1.0%), the ports
and a few nets. Every other pin took the activity that OpenSTA propagates,
so the 0.756 mW at tt was not a measurement.

Cause
-----

The power script first knew neither the run's switching nor its corner,
and the logic had not been placed, so its clock inputs had no tree. Icarus
then named the RTL's registers by their hierarchy, which the flattened
netlist does not keep, so the RTL's file could reach only the ports.

Fix
---

The cosimulation writes a VCD of the logic over the last 10 reference
cycles of the transistor run, the same window as the analog power.
``benches/logic_replay.py`` replays the input ports of
``hawq_cosim/u_logic`` from that file, clocks included, into the
synthesised netlist under Icarus with the kit's typical cell models, and
dumps the netlist's own VCD, which OpenSTA reads with the Liberty of the
corner's process. The typical models serve at every corner because only the
switching is taken from them.

The window opens in the middle of the run, so the netlist cannot start from
reset. Synthesis keeps the RTL's state encoding (``-nofsm``) and names each
flop after the register bit it holds, and the replay loads every flop with
that register's value at the window's start before the file opens. The
kit's flops hold their state in a UDP, which no assignment reaches, so the
replay forces the flop's internal set or reset net for one time unit.

The replay then compares every output port of the netlist with the RTL's
over the window, and each flop with its register at the window's end. Any
difference fails the power script, because a replay that differs measures
another activity. A window that holds the release of reset is compared
from the fourth ``ckl`` edge after it.

``logic_annotated_pct`` is the share of pins that OpenSTA's annotation
report counts as read from the file, and a report whose counts exceed the
design's pins fails, since OpenSTA derives the unannotated count by an
unsigned subtraction. The project row ``logic_annotated`` holds it at 90%
or more at every corner. OpenSTA gives the pins of the clock network the
activity of their clock, which the file's clocks match.

Each data input of the logic carries its load from the synthesised
netlist, some 0.5 fF, and each clock input the input of a BUFx4, the first
buffer of the clock tree that placement adds. The binary state encoding
changes a few configuration pin loads by about 1 fF. The inputs that the
loop deck loads (clocks, reset and the two detector bits) keep their
figures.

Figures
-------

The table below compares the two methods on the same activity files, at
tt. The loop run is the loop bench's run at tt on the main branch's
schematics, whose cosimulation wrote the file over 84.0 to 104.6 ns. The
short RTL bench is ``benches/hawq_cosim_drive.sv``, which drives the
cosimulation wrapper as a root module at the loop's rates with random
detector bits. Both methods take the power from OpenSTA on the gate-level
netlist, and the replay's CPU time is that of reading the file and of
Icarus compiling and running the replay.

==================================  =========  ========  =========  ==========
Activity file                       Annotated  Power     Window     Replay CPU
==================================  =========  ========  =========  ==========
Loop run, RTL names                 1.0%       0.756 mW  20.56 ns   none
Loop run, replayed                  100.0%     0.457 mW  20.56 ns   1.2 s
Short RTL bench, RTL names          1.0%       0.637 mW  22.00 ns   none
Short RTL bench, replayed           100.0%     0.516 mW  22.00 ns   1.3 s
==================================  =========  ========  =========  ==========

In the loop run's window the detector bits and every output of the logic
hold still while the delta-sigma modulator, the follower's sum and the
window counters switch. The replay agreed with the RTL on all outputs and
on all 558 flops at the window's end. Loading the flops with inverted
values gave 8 output and 76 flop disagreements on the same file.

The short RTL bench was run as follows, from 78 to 100 ns.

.. code-block:: sh

   iverilog -g2012 -o drive rtl/*.sv benches/hawq_cosim.sv benches/hawq_cosim_drive.sv
   vvp -n drive +preset=1 +range_rep=1 +band_rep=8 +code_rep=500 +range_main=1 \
       +band_main=8 +code_main=520 +det=0 +phase=0 +inj_en=1 +vcd_start_ns=78

The replay adds about 1.2 CPU seconds to the loop bench, and synthesis,
replay and OpenSTA together take some 10 seconds, against the bench's 45
CPU minutes a corner. Only tt has been run with the replay. The row's
figures at ss and ff come with the next loop runs there.
