Model bench: band scan after the current ranges
===============================================

The model bench guesses the band nearest 4 GHz from three bands at code 512,
each held for 1.8 ns and read over its last 0.9 ns. Once the ring gained its
current ranges, range 1 runs at 0.85 of the former current, and band 7 at
code 512 gave only two rising edges in that window at tt, which the bench
rejects as a ring that does not oscillate. The scan now reads bands 8, 12 and
15, each held for 2.0 ns and read over its last 1.1 ns, and interpolates the
other bands with 1/f quadratic in the band. At tt it chose band 12 and code
593 at range 1.
