================================
Quadrature bench unsettled seeds
================================

Failure
-------

Under some seeds the free-running main ring gives no settled spacing in the
bench's window from 2 to 4.5 ns. In the schematic runs
``/work/runs/quad_tt_moved`` and ``/work/runs/quad_ff_moved`` these were
seed ``lazurite`` at tt and seeds ``emerald``, ``hematite``, ``iolite``,
``jasper``, ``lazurite`` and ``topaz`` at ff. None failed so at ss
(``/work/runs/quad_ss_moved``).

Two patterns were read from the rising edges of the four outputs. At tt the
outputs of ``lazurite`` at band 7 code 89 ran at a steady 245 ps, at full
swing, until about 3.3 ns, and from there every output's period alternated
between about 245 and 270 to 277 ps. The change came at nearly the same time
at both settings tried (band 8 code 111 at 4.35 GHz and band 7 code 89 at
4.07 GHz). At ff ``hematite`` and ``lazurite`` scattered by 15 to 20 ps
from cycle to cycle, while ``topaz`` and ``iolite`` drifted by 1 to 2 ps a
cycle through the window.

Cause
-----

Open. A change at a fixed time under two settings points to a state change
outside the ring, such as the divider on I or its dummy on Q starting to
toggle, rather than to the ring's tuning. The slow drifts look like the bias
cell still settling. The bench saves only the four outputs, so the ring's
own nodes and the dividers were not read.

Fix
---

The bench does not hide these seeds. A first spacing run that does not
settle is moved once along the tuning curve from the mean frequency of its
ck0 and repeated, which recovered ``rutile`` at ff (3.91 ps at 4.00 GHz).
A seed that still does not settle is a miss and fails the row
(``doc/notes/quad_missed_seeds.rst``). The design fault is still open.
