Wake-up bench blind to a band left for good
===========================================

The wake-up bench timed each band by its last crossing (``meas ... when
ERROR=BAND cross=last``) and took the latest of them as the wake-up time. It
never checked where a net ended. A net that passed through its band, then
drifted out and stayed out, read as settled at the moment it left, and the
row passed on that figure.

The band logic now lives in benches/wakeup_bands.ctl, which the wakeup bench
and the test deck tests/cases/wakeup_bands_cases.sp both include. Each error is
given in units of its band. Every error is read again at the end of the
window, and a band that is outside there, never crossed its edge or has no
vector is named on a line of its own, and no t_wake_us is printed, so the row
is void. In the test deck the net that leaves its band crosses its edge last
at 25.5 us, which the old logic would have reported as a wake-up of 20.5 us
(``PYTHONPATH=src python3 -m pytest -q tests/test_wakeup_bands.py``).
