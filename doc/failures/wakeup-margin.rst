Wake-up with 2.5 % of margin at the slow corners
================================================

On the extracted cell the wake-up took 19.49 us at ss_cold and 19.37 us at
ss_hot against the specification's 20 us (``signoff sim -j 1 --samples 0
signoff/novagm.toml wakeup --corner ss_cold`` and ``--corner ss_hot`` at
7cb3571). Two things were slow.

The booster drain vd2a, the tail and the booster reference vdl settled
together with a time constant of about 3.7 us at ss_hot. From 13 us after
enable on, vd2 - vtr, which sets VDS of M2, was within 0.1 mV of its end
value, and vdl followed tail + vd2 - vtr to within 1.2 mV, so neither
bias_core nor the drain-reference follower was late. The booster was: 15 to
19 us after enable vd2a still sat 1.4 to 2.4 mV below vdl, with the tail 6 to
16 mV low. With the follower at unit gain only M2's triode gm holds the tail,
and every millivolt that the booster lags leaves VDS of M2 short, which the
tail must make up with about four times as much VGS (gds2/gm2). The booster's
output therefore has to follow the tail, and with CBA and CBB returned to vss
it does so by charging 1.2 pF from its 0.3 uA input branches. The time
constant is about (CB/gm_booster) (gm2 + gds2)/gm2.

The output common mode slewed up from vss on M4's surplus current, about ID2
per output, at 0.2 V/us for nearly 2 V, and then overshot by 25 to 30 mV
because the sense divider lags. It was the last band at ss_cold.

The trials below were run by hand with ngspice on copies of the extracted
wakeup deck (wake-up transient only) and of the booster deck, with the
device edited in the copied netlist.

- CBA and CBB at 0.6 pF to vss: the time constant fell to about 2 us, but
  wake-up was still 17.65 us at ss_hot, vd2a last.
- An NMOS follower from vdd to each cell output, gate at vcm, booster
  unchanged: the output common mode settled 2.4 us sooner, and wake-up was
  18.19 us at ss_hot, vd2a last.
- CBA and CBB of 1.2 pF to the tail, no followers: the slow settling of vd2a
  was gone, but wake-up was 17.62 us at ss_hot, the output common mode
  last.
- CBA and CBB of 1.2 pF to vd2a, so that they bootstrap on M1: booster
  margin 28 deg at ff_cold and code 31.
- CBA and CBB of 1.2 pF to the tail, with the followers on the ladder nodes:
  15.17 us at ss_hot and 15.28 us at ss_cold (``signoff sim``), but the
  booster margin at ff_cold and code 31 fell from 70.5 to 59.8 deg, because
  the capacitor closes a path from the booster's output through the tail and
  the follower back to its reference input.
- The same with 2.4 pF: 75.7 deg, but wake-up 16.48 us at ss_hot, vd2a last.

The fix is CBA and CBB of 1.8 pF to the tail, with the followers on the
ladder nodes (design notes, section Wake-up).
