==============================
ring fast mode at high current
==============================

Failure
-------

Started at its fastest setting (range 3, band 15, code 1023, detune +255)
the ring ran at 12.2 GHz slow and cold, 14.5 GHz at ss with passives at 0.8
and 19.8 GHz fast and hot (range windows of the ``crossings`` bench,
schematic). Stepped down from there slow and cold at range 3, it stayed fast:
band 0 at code 0 ran at 4.7 GHz, while the same range at band 8 and code 512
ran at 3.70 GHz when reached from range 0. The first ``crossings`` run at ss
failed on this, since the frequency still drifted by 4.5% within the
band-0 window.

Cause
-----

The ring keeps one of two oscillation states depending on the way it was
reached at high current. Which mode of the stages and latch loads this is
was not analysed.

Fix
---

None in the cell yet. The ``crossings`` bench climbs from band 0 at code 0
at the chosen range, as the search does from its start, and reports the
fastest setting from power-up (``ckl_top_ghz``) apart from the fastest
setting that the search reaches (``ckl_fastest_ghz``). The ``osc`` bench
still tables the bands downward from the top band, so a corner whose chosen
range reaches this state would show it there first.

Climbing does not avoid it everywhere. Slow and cold at range 3, every window
at code 1023 still sped up by 4 to 7% within its 1.5 ns (band 3 reached
4.32 GHz and band 13 8.27 GHz, against 2.21 and 4.19 GHz at code 0), so the
``crossings`` bench stops there with an unsettled period and prints no
figure at ss. A range threshold of 3.0 GHz instead of 3.3 GHz would choose
range 2 there (3.05 GHz at band 8, code 512); this was not run.
