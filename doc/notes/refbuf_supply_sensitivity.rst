=======================================
refbuf supply sensitivity at high input
=======================================

Failure
-------

The first refbuf used lvt devices with 4 fins throughout its two self-biased
complementary amplifiers. At 0.45 V input common mode its output edge moved
by -0.18 ps/mV of supply at tt (schematic, a development deck with the
conditions of benches/refpulse.py at 500 MHz and 10 mV supply steps), against a limit of 0.2 ps/mV. At 0.30 V it moved by only
-0.045 ps/mV. Longer tails (40 nm) made it worse, at -0.21 ps/mV.

Cause
-----

At 0.45 V common mode the PMOS half of each amplifier has only about 0.2 V of
source-gate voltage, so the PMOS pair runs in weak inversion. The rising
output edge then depends on a subthreshold current, which changes steeply
with the supply. The input is referred to vss, so the amplifier's CM
rejection does not remove this.

Fix
---

The PMOS tail and pair were changed to slvt devices with 8 fins, which
restores strong inversion on the PMOS side at high common mode. The worst
figure over both common modes is now -0.071 ps/mV at tt, -0.075 ps/mV at ss
and -0.048 ps/mV at ff, for 13 uW at tt and 500 MHz (benches/refpulse.py,
schematic).
