Trim search without fscale
==========================

findcode.ctl reads the vector fscale that the fixture's ``.csparam`` makes.
A deck without it printed two errors for the frequency expressions, ran every
``ac lin 1`` at ngspice's default frequencies, printed ``trim_code = 1`` and
exited 0.

findcode.ctl now stops with an error line and exit code 1 when fscale is
missing, before any analysis. tests/test_findcode.py runs such a deck
(tests/cases/findcode_no_scale.sp).
