Drain-reference follower gain below one
=======================================

The drain-reference follower is meant to give vdl = vd2 + tail - vtr, so
that VDS of M2 does not follow the tail. It gave vdl = vd2 + 0.87 (tail -
vtr). Its two pairs were equal (8/8) while their tails are 1.25:1 (MDT1
against MDT2, so that the feedback pair can always balance the sense pair).
In moderate inversion gm follows the current, and the sense pair had 0.87 of
the feedback pair's gm. An input common-mode step of 30 mV moved the tail by
19 mV and VDS of M2 by 2.6 mV, so Gm fell by 1.0 % at every corner
(``signoff sim signoff/novagm.toml cm_offset``, gm_shift_pct_30). Every cell
but Gin reads a ladder node 19 to 72 mV above vcm, which put the passband
gain at 0.19 dB at ff_hot. The same 13 % of the tail's ripple reached VDS and
HD3, which read -41.5 dBc at ff_cold on the extracted cell.

MDP and MDF are now 5.3/8 (W/L 2/3), so that the feedback pair's gm at
0.39 uA equals the sense pair's at 0.31 uA. Gm moves by -0.19 to +0.04 % for
30 mV of input common mode at the five corners, from -0.93 to -1.03 % before.
On the extracted cell HD3 at ff_cold is -43.0 dBc and the passband gain at
ff_hot 0.01 dB (``signoff sim -j 1 --samples 0 signoff/novagm.toml hd3
--corner ff_cold``, and ``response --corner ff_hot``).

The change slowed wake-up. With the follower's gain below one, VDS of M2
pulled the tail back towards its final value. At unit gain the tail moves
about four times as far as VDS does while the booster settles, so the
booster's settling sets the tail's. At ss_hot the tail, vdl and vd2a then
settled together with a time constant of 4.8 us against 3.3 us, and wake-up
took 22.9 us on the extracted cell. Trials on the extracted cell:

- MDP and MDF at 8/12 instead of 5.3/8: the same gain, but 50 % more gate
  area on vd2 slowed bias_core, and wake-up at ss_cold took 20.0 us with
  booster capacitors of 0.9 pF.
- Booster capacitors CBA and CBB of 0.9, 1.05 and 1.2 pF with MDP and MDF at
  5.3/8: wake-up 18.1, 18.6 and 19.4 us at ss_hot and 19.7, 19.6 and 19.5 us
  at ss_cold. A faster booster settles the tail sooner, but turns M1 on
  earlier, which slows the rise of the output common mode at ss_cold.

CBA and CBB are 1.2 pF. Wake-up is 19.4 us at ss_hot and 19.5 us at ss_cold
(``signoff sim -j 1 --samples 0 signoff/novagm.toml wakeup``, at each
corner), and the booster margin is 70.5 deg at ff_cold, its worst corner
(``booster`` at the five corners). The booster's bandwidth lies far above
the passband, so its capacitor does not change the in-band noise (102.6 uV at
ff_cold).
