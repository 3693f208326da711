=====================================
Sign of the main code's scaled change
=====================================

Failure
-------

In the first run of the new follower the main code went to 1023 as soon as
the replica's integral fell below its preset.

Cause
-----

The integral's change was selected against an unsized zero in a conditional
operator. The zero made the whole expression unsigned, so the arithmetic
shift and the multiplication by the gain ratio took a negative change as a
large positive one.

Fix
---

The signed products and shifts are computed in their own signed nets, and the
load is applied in a procedural block. The ``acquire_far`` and
``drift_reacquire`` cases move the integral both ways.
