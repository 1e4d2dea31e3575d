Input noise of 179 uV
=====================

The first cut gave 179 uV from 100 Hz to 10 kHz at tt and up to 206 uV at
ff_cold, against 120 uV. A breakdown by device put 38 % of the noise power in
M4 (mostly flicker), 28 % in the booster mirror, 22 % in the booster inputs
and 12 % in M2. The booster's share reaches the input multiplied by
gd2/gm2 = sqrt(x)/(1 - sqrt(x)), 3.4 at code 0 and 1.3 at code 16
("Optimisation Method for Continuous CMOS Filters", section 3.2), which is
why the fast corners, trimmed to low codes, were the noisiest.

One attempt, all changes together:

- M4 at 4/8 (was 2/4), and CCP and CCN at 4.8 pF (was 2.4 pF) to keep the
  CMFB phase margin with the larger gate. The ladder capacitors were reduced
  by the same amount, so each node keeps its capacitance.
- Booster inputs at 8/8 (was 2/4), mirror at 1/32 (was 1/8), tail at 2/8
  (current four times higher), CBA and CBB at 1.6 pF (was 0.2 pF) for the
  booster's phase margin.
- M2 at 1.2/20 and M1 at 4/2 (area four times and twice), M0 and M2R at 1.2/20
  to match M2, and the error-amplifier inputs at 8/4, for matching.

``signoff sim signoff/novagm.toml noise`` then gives 94.8 uV at tt and 82 to
107 uV over the other corners, so the row is met. The 80 uV stretch is not.
The ``noise_breakdown`` bench now puts 45 % in M4, 22 % in M2, 23 % in the
booster inputs and 10 % in the booster mirror at tt.
