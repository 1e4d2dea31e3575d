High-side cascode out of saturation at 3.0 V
============================================

The own row m3_headroom holds M3's \|vds\| less its saturation voltage at 0 V or
more with the output at its peak for a 1 Vpp input. M3 sits between M4 and
the high output, so at the slow corners, where the supply is 3.0 V, it has the
least room of the stack.

Study on the open-loop bench
----------------------------

This first study was made on the earlier headroom bench, which held the
outputs at vcm +- 0.29 V from the vcm pin with the CM loop open (failure note
"Headroom bench with its common-mode loop open"). It is kept as history.

On the schematic the row read -0.24 V at ss_cold and -0.20 V at ss_hot on
code 31, while M4 kept 0.37 and 0.32 V (``signoff sim --samples 0
--schematic signoff/novagm.toml headroom`` at the five corners). At the fast
corners M3 kept 0.77 V or more and M4 0.20 V at ff_hot. The slow corners run
at 3.0 V with vcm near 1.98 V, so M4 and M3 share about 0.73 V above the
output's peak. vbpc is vbp less the drop across RC, so that drop splits the
room between M4 and M3.

First attempt, a shorter RC (schematic, headroom at ss_cold, ss_hot and
ff_hot):

============ ============= ============= ==============
RC length    M3, ss_cold   M3, ss_hot    M4, ff_hot
============ ============= ============= ==============
84 um        -0.24 V       -0.20 V       0.20 V
60 um        -0.14 V       -0.14 V       0.14 V
40 um        -0.06 V       -0.11 V       0.09 V
============ ============= ============= ==============

Second attempt, a wider M3 with a shorter RC. With M3 at 32/2 and RC at
30 um, M3 read -0.08 V at ss_cold and -0.15 V at ss_hot, and M4 kept 0.20 V at
ff_hot. At 64/2 and RC at 15 um M3 still read -0.15 V at ss_hot.

Third attempt, a lower vcm. With M3 at 32/2, RC at 30 um and RTR cut from 56
to 28 um, M3 was met at every corner (0.009 V at ss_hot), but the tail source
MG6 fell from 0.12 to 0.027 V at ff_hot.

All three ran on the schematic with the sizes edited in the netlist, and none
was kept.

Study on the closed-loop bench
------------------------------

The present bench drives one cell with its CM loop closed, at the trimmed
code and at code 31, in both input polarities. On the drawn design it reads
the worst margins below (``signoff sim -j 1 --samples 0 signoff/novagm.toml
headroom --corner CORNER``, extracted cell, commit 3a96b2b). The schematic
gives M3 within 0.005 V on code 31 and MG6 0.02 to 0.035 V higher, and trims
up to two codes lower.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trimmed code
     - M3, trimmed (V)
     - M3, code 31 (V)
     - M4 (V)
     - MG6 (V)
     - Output CM (V)
   * - tt
     - 16
     - 0.408
     - 0.248
     - 0.343
     - 0.166
     - 1.827
   * - ss_cold
     - 15
     - -0.101
     - -0.244
     - 0.379
     - 0.294
     - 2.010
   * - ss_hot
     - 24
     - -0.158
     - -0.204
     - 0.347
     - 0.161
     - 1.960
   * - ff_cold
     - 8
     - 1.022
     - 0.808
     - 0.243
     - 0.147
     - 1.685
   * - ff_hot
     - 17
     - 0.845
     - 0.734
     - 0.289
     - 0.048
     - 1.694

Three things set the shortfall:

- RTR and RC are rhigh, whose worst-case sheet and -2300 ppm/K put it 38 %
  above typical at ss_cold and 35 % below at ff_hot. vcm rises with RTR at the
  slow corners, where M3 needs it low, and the tail falls at ff_hot, where MG6
  needs it high.
- The RC drop grows with ID2 and with rhigh, to 0.62 V at ss_cold on code 31,
  and comes out of M3's room.
- M3R and M3T are 2/4 devices with a larger VSG than M3, so the M4 replica
  M4R runs in triode (-0.07 V of margin at tt, -0.16 V at ff_hot) in spite of
  the drop. vbp then sits lower than an M4 unit needs, which raises every vbp
  mirror.

The attempts below were run on a scratch copy of the bench's lone cell (the
same cell, bias, drive and twins, at the trimmed codes of the schematic run),
on the schematic, with the sizes edited in the netlist. The copy gives the
bench's figures to 1 mV and is not committed. Each figure is the worst over
the five corners.

.. list-table::
   :header-rows: 1

   * - Attempt
     - M3 (V)
     - M4 (V)
     - MG6 (V)
   * - 1: RC 60, 40 and 30 um
     - -0.157, -0.137, -0.132
     - 0.195, 0.171, 0.161
     - 0.069
   * - 2: RTR in rppd at 234 um, RC 30 um
     - -0.024
     - 0.164
     - 0.051
   * - 3: M3 and MEPC a quarter as wide, RTR in rppd at 250 um, RC 40 um
     - 0.060
     - 0.055
     - 0.064
   * - 4: M3R and M3T 8/2, RTR in rppd at 260 um, RC 45 um
     - 0.055
     - 0.116
     - 0.072

The first attempt stops near -0.13 V at ss_hot, because vbpc can't rise above
vbp and the output CM rises as RC shrinks. The second lowers vcm more at the
slow corners than at the fast ones, since rppd moves by 10 % over the corners
and by 170 ppm/K, but at ss_hot rppd and rhigh sit at about the same value, so
M3 and MG6 can't both be met there. The third meets the row, but the narrow
M3 lifts c4, pushes M4R further into triode (-0.25 V at ff_hot) and raises
the booster, error amplifier and drain reference tails by 25 to 30 %, so it
was not taken further.

The fourth makes M3R and M3T M3 units, so that M4R and M4T see about the
drain voltage of the cells' M4 and stay near saturation, and lets rppd and a
shorter RC move the room from M4 to M3. It was committed (commit 26f497e) and
run on the bench itself. It met the row at every corner, on the extracted
cell and on the schematic (worst 0.051 V at ss_hot, extracted), with M4 at
0.120 V or more and MG6 at 0.051 V or more. vcm moved by -0.23 V at ss_cold,
-0.11 V at tt and ss_hot and under 0.01 V at ff_hot, and the vbp mirrors
carried 7 % less at tt and 22 % less at ff_hot, because M4R no longer ran in
triode. The rows that it can move were run at their worst corners on the
extracted cell (``signoff sim -j 1 --samples 0 signoff/novagm.toml BENCH
--corner CORNER`` at commit 26f497e, and signoff/gm_cell.toml for gm_code16).
The earlier figures are those of the extracted run in the datasheet, of the
failure note "Gm bench moved its own vcm" for gm_code16, and of a wakeup run
at ss_hot with the earlier bias_core netlist.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Earlier
     - Fourth attempt
   * - hd3
     - ss_cold
     - -42.66 dBc
     - -42.53 dBc
   * - noise
     - ff_hot
     - 103.3 uV
     - 104.0 uV
   * - cmfb_pm
     - ff_hot
     - 60.31 deg
     - 61.46 deg
   * - booster_pm
     - ff_cold
     - 70.49 deg
     - 70.50 deg
   * - gm_code16
     - ff_hot
     - 0.897 uS
     - 0.888 uS
   * - wakeup
     - ss_cold
     - 19.49 us
     - 18.52 us
   * - wakeup
     - ss_hot
     - 19.37 us
     - 20.93 us

Wake-up at ss_hot missed its row. The response and supply benches (passband
gain, fc after trim, fc_supply) still met theirs, and wake-up read 17.84 us
at tt, 15.27 us at ff_cold and 17.30 us at ff_hot. Two variants of the fourth
attempt were run at ss_hot on the wakeup bench only: M4R and M4T narrowed to
1.88 um, which brings the vbp mirrors back to their earlier currents, gave
20.52 us, and the same with RTR left in rhigh at 56 um gave 20.52 us as
well. The slower wake-up therefore comes with the saturated replica and the
shorter RC, not with the lower tail. The last bands to settle are the tail
and vd2 of the cells, behind the drain reference.

The fourth attempt was reverted (commit 6ed9522) while wake-up had no room
for it.

Fix
---

The wake-up change (booster capacitors to the tail and clamps on the ladder
nodes, design failure note "Wake-up with 2.5 % of margin at the slow
corners") brought wake-up at ss_hot to 14.82 us, and the fourth attempt was
taken up again on top of it. As it stood it met m3_headroom but put wake-up
at ss_hot at 16.20 us, over the own row wakeup_margin of 16 us. With M4R and
M4T narrowed from 2 to 1.88 um, which keeps the vbp mirrors at their earlier
current (1.166 against 1.164 uA in M4R at tt, and vbp within 1 mV), every
row that the change can move was met (``signoff sim -j 1 --samples 0
signoff/novagm.toml BENCH --corner CORNER`` on the netlists of commit
8cff9c3, extracted cell):

.. list-table::
   :header-rows: 1

   * - Corner
     - M3 (V)
     - M4 (V)
     - MG6 (V)
     - Wake-up (us)
   * - tt
     - 0.540
     - 0.198
     - 0.087
     - 12.96
   * - ss_cold
     - 0.124
     - 0.260
     - 0.121
     - 13.92
   * - ss_hot
     - 0.023
     - 0.260
     - 0.080
     - 15.88
   * - ff_cold
     - 1.042
     - 0.135
     - 0.092
     - 10.74
   * - ff_hot
     - 0.920
     - 0.147
     - 0.051
     - 11.90

The same change with RC at 60 um gave M3 at -0.054 V at ss_hot and was not
kept. Both margins that the fix leaves at ss_hot are thin, 0.023 V on M3 and
0.12 us on wake-up, so a later change to the bias or the booster must rerun
both rows there. The other rows were run at every corner by the sign-off
runs named in the datasheet.
