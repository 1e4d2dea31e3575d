Phase margin bench that could not fail
======================================

The cmfb and booster benches took the phase margin as 180 degrees plus the
phase at the first falling unity crossing of Tian's loop gain, and never
looked at the loop gain below that crossing. A loop of the wrong sign starts
near 180 degrees of phase, so its margin reads above 180 degrees and passes
the 55 degree floor of cmfb_pm and booster_pm. On a synthetic loop gain of
-1000 with poles at 10 kHz and 10 MHz the old control file printed 231.9
degrees, where the same loop with the right sign has 51.9 degrees. A loop
gain that falls through 1, rises and falls again was judged at its first
crossing only, and a loop that never crossed left a failed measure behind.

The margin is now read by benches/margin.ctl, which loopgain.ctl includes
after Tian's expression. A run gives no margin, with a line saying why, when
the real part of the loop gain at the lowest frequency is not above 1 (the
sign of negative feedback in this expression, checked on an ideal two-stage
loop), when there is no unity crossing in the sweep, or when the loop gain is
still at or above 1 at its top. Otherwise every crossing, falling and rising,
is read with the phase continuous from the lowest frequency, and the
smallest margin is kept. Each bench prints one pm_deg, the worst over its
nodes and codes, and none when any run is void.

The first version read the sign at 1 kHz, where the sweeps started, and
every clean CMFB run came out void. The CMFB loop has a DC loop gain of about
1.7e6 at tt with its dominant pole near 0.2 Hz, so at 1 kHz its phase is
already 0.2 degrees past -90 degrees and the real part is about -1. Both benches now
sweep from 1 mHz to 1 GHz at 20 points per decade. The points above 1 kHz
are those of the old sweep.

tests/test_loopgain.py runs ngspice on the decks in tests/cases: a two-pole
loop against its margin by hand, the same loop reversed, a loop below 1, a
loop that never crosses, two loops with three crossings each (the smallest
margin first and last), several runs in both orders, a missing loop vector,
and Tian's expression on the ideal loop in both polarities.

The runs below are ``signoff sim -j 1 signoff/novagm.toml BENCH --corner
CORNER --samples 0`` on the extracted gm_cell. The old figures are those of
the README at commit 7cb3571. The new ones interpolate each crossing in dB
against log frequency, where the old measure interpolated linearly, which
accounts for the small differences.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Old (deg)
     - New (deg)
   * - cmfb, tt
     - 66.25
     - 66.27
   * - cmfb, ff_hot
     - 60.31
     - 60.32
   * - booster, tt
     - 74.37
     - 74.39
   * - booster, ff_cold
     - 70.49
     - 70.52

With the CMFB error amplifier's inputs swapped
(tests/faults/cmfb_inputs_swapped.patch on a copy, rebuilt with ``make
netlists layout pex``) the common-mode loop latches in DC and its loop gain
at 1 mHz is about 1e-11 at tt and 1e-7 or less at ss_cold. Every run of the
cmfb bench is void at both corners, so cmfb_pm has no value and fails
(``signoff sim -j 1 signoff/novagm.toml cmfb --corner tt --samples 0``, and
the same at ss_cold). The fault cmfb_inputs_swapped_pm holds this in
signoff/novagm.toml. It has not yet been run as a fault by ``signoff run``.
