========================================
ring DAC tables under the mismatch seeds
========================================

Failure
-------

``make dac-seeds`` at tt (range 1, band 11, schematic) was stopped after
the first six of its 20 seeds, because their tables cannot give the
tracking and step figures. The reference current of the tail reference
``ntailref`` at codes 0, 512 and 1023 is listed below for those seeds,
against 277, 359 and 440 uA without offsets. The last column is the
difference, in LSB of that ring, between the current at code 1023 and the
sum of each bit taken alone.

The next table lists the main ring, then the replica.

======  ======================  ======================  ===============
Seed    Main ring (uA)          Replica (uA)            Sum of bits off
======  ======================  ======================  ===============
amber   660, 803, 908           895, 1037, 1134         222 and 268
birch   201, 290, 377           248, 314, 381           18 and 10
cedar   520, 666, 774           292, 406, 516           230 and 21
delta   20, 49, 67              124, 175, 217           2037 and 1474
ember   114, 143, 175           28, 30, 33              127 and 570
fjord   8, 8, 9                 54, 55, 55              4596 and 7169
======  ======================  ======================  ===============

Cause
-----

The current of each ring spans two decades over six seeds, so the chain
that sets it, not the DAC units, dominates. That chain is made of single
devices in weak inversion (gm/I near 26 per volt): the bias cell's core,
the ring's nbias mirror and range legs, the pref diode, the fixed source
and the tail reference. Where the current is far from nominal, the DAC's
supply loses its headroom or its amplifier's bias, and the DAC stops
adding its bits (sums of bits off by hundreds of LSB). The DAC supply's
own reference source, ``Ndac_source``, is also a single device, which
scales the supply's 0.16 V by the same 39% sigma. dac_top was not probed
under the seeds, so which of these limits each seed is not established.

Status
------

Open. The tracking and step figures need the reference chain matched
first (repeated or degenerated devices), then ``Ndac_source`` degenerated
or repeated and the DAC supply's headroom checked at 2 sigma.
