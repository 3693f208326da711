=====================================
Logic fault read as a run with no value
=====================================

Failure
-------

In the sign-off run of commit b31b352 the ``faults`` check failed on
``logic_follow_sign_flipped``. The planted copy's logic bench found 48
failed checks, but the check read the row as giving no value, not as a
miss, because ``run_logic_bench.py`` exited 1 whenever the bench reported a
failure. A run that exits non-zero is a run that failed to measure, so no
item of ``spec:logic_bench`` went from pass to fail.

Cause
-----

The runner judged the figures itself as well as printing them.

Fix
---

The runner exits 0 once the bench has finished and printed every figure,
and exits 2 when it cannot compile, cannot read the fitted walk, or the
simulation ends without its figures. The rows judge ``failures`` and
``unknown_outputs``. On a patched copy, ``signoff sim signoff/hawq.toml
logic --corner tt`` printed ``row logic_bench, missed: 48 (at most 0)``.
