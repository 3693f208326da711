===================================
Injection strength across corners
===================================

Failure
-------

The injection run (``make inject CORNER=C``, schematic, with 5 ps Gear
steps) gave an injection strength of A = 0.393 rad at tt and 0.810 rad at ss, so ss lies above the
0.35 to 0.75 rad that the deskew plan holds A to (DR-1). At ff A was 0.362 rad, just inside the window.

Cause
-----

A follows the charge of one pulse against the charge that the ring swings.
The pulse is 31.4 ps wide at tt, 38.5 ps at ss and 26.9 ps at ff
(``refpulse`` bench), so the width alone moves A by 1.23 at ss and 0.86 at
ff against tt, where A moved by 2.06 and 0.92. The rest, about 1.7 at ss,
comes from the ring's injection device against its own swing, which the
width cannot cancel. Between ss and ff A spreads by 2.24, more than the 2.14
that the window allows even when centred.

Status
------

Open. The 5 ps Gear steps of these runs overstate the largest correction by
about a quarter at tt (``doc/notes/inject_ff_time_step.rst``), so every
figure above must be taken again at 2 ps before the spread is judged. The pulse width already holds 26.8 to 38.7 ps over the corners and
crossings, and the ring's injection device is being resized to raise A to
about 0.55 rad at tt. Centring A at 0.55 rad with the present spread would
put ss near 1.1 rad, so the injection current must track the ring's own
charge across corners (for example drawn from the ring's tail rather than
set by its own bias) before A fits the window at every corner.
