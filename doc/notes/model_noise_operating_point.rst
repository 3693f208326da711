Model bench: operating points of the noise runs
===============================================

The model bench takes the ring's device noise from ``.noise`` with the four
ring nodes held by sources at 16 points of the cycle. The first deck held the
ring with all its loads in the IP (output buffers, divider and detector). Its
operating point at each point needed source stepping after gmin stepping
failed on nodes inside the buffers and the divider, and the 16 points took
2.4 CPU minutes at tt. The held nodes' loads draw their current from the
sources and add no noise current into the ring's nodes beyond their gates'
own, so the deck now holds the ring and its bias cell alone. The 16 points
then took 0.27 CPU minutes.

The reference buffer's noise run first held the buffer together with the
bias cell and the pulse generator, and swept its differential input to find
the point where ``ref`` crosses half the supply. The operating point of the
bias cell diverged (every node NaN) and the sweep failed. The buffer does not
use ``nbias``, so the deck now holds the buffer alone, with both inputs at the
common mode, where its self-biased amplifier sits at its threshold, and reads
the noise at the amplifier's output ``amp_a``.
