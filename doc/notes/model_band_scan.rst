Model bench: band scan after the current ranges
===============================================

The model bench guesses the band nearest 4 GHz from three bands at code 512,
each held for 1.8 ns and read over its last 0.9 ns. On a ring variant with a
current range, whose range 1 runs at 0.85 of the present current, band 7 at
code 512 gave only two rising edges in that window at tt, which the bench
rejects as a ring that does not oscillate. The scan now reads bands 8, 12 and
15, each held for 2.0 ns and read over its last 1.1 ns, and interpolates the
other bands with 1/f quadratic in the band. At tt it chose band 12 and code
593 on that variant, and band 11 and code 485 on the ring as it stands.
