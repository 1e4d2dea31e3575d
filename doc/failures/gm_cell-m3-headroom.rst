High-side cascode out of saturation at 3.0 V
============================================

The own row m3_headroom holds M3B's |vds| less its saturation voltage at 0 V
or more with the output at vcm + 0.29 V. On the schematic it reads -0.24 V at
ss_cold and -0.20 V at ss_hot on code 31, while M4 keeps 0.37 and 0.32 V
(``signoff sim --samples 0 --schematic signoff/novagm.toml headroom`` at the
five corners). At the fast corners M3 keeps 0.77 V or more and M4 0.20 V at
ff_hot.

Cause: the slow corners run at 3.0 V with vcm near 1.98 V, so M4 and M3
share about 0.73 V above the output's peak, and the sum of their margins is
only 0.12 to 0.13 V there. vbpc is vbp less the drop across RC, so the cascode
node c4 sits an IR drop below vdd. At the slow corners that drop gives M4
more than it needs and leaves M3 short; at ff_hot the same drop is all that
M4 has.

First attempt, a shorter RC (schematic, headroom at ss_cold, ss_hot and
ff_hot):

============ ============= ============= ==============
RC length    M3, ss_cold   M3, ss_hot    M4, ff_hot
============ ============= ============= ==============
84 um        -0.24 V       -0.20 V       0.20 V
60 um        -0.14 V       -0.14 V       0.14 V
40 um        -0.06 V       -0.11 V       0.09 V
============ ============= ============= ==============

Shortening RC moves margin from M4 to M3 at every corner alike, so M4 at
ff_hot runs out before M3 at ss_hot is met.

Second attempt, a wider M3 with a shorter RC. A wider M3 lowers its VSG, so
c4 rises and M4 gains margin that a shorter RC can then hand on. With M3 at
32/2 and RC at 30 um, M3 reads -0.08 V at ss_cold and -0.15 V at ss_hot, and
M4 keeps 0.20 V at ff_hot; at 64/2 and RC at 15 um M3 still reads -0.15 V at
ss_hot. M3's margin has a floor near vbp + Vth - (vcm + 0.29 V), so no RC
meets it while vcm sits near 2 V at the slow corners.

Third attempt, a lower vcm. The tail replica resistor RTR in bias_core sets
the tail node and with it vcm. With M3 at 32/2, RC at 30 um and RTR cut from
56 to 28 um, M3 is met at every corner (0.009 V at ss_hot, its worst), but the
tail source MG6 falls from 0.12 to 0.027 V at ff_hot and to 0.069 V at
ss_hot. At 40 um M3 reads -0.07 V at ss_hot with MG6 at 0.068 V at ff_hot.
The M2 triode margin does not move, because the drain reference holds its VDS.

The cell stacks M4 and M3 above the output's peak and M1, M2 and MG6 below
the input's trough, and at 3.0 V their margins do not all fit: each attempt
moved the shortfall from M3 to another device. All three ran on the
schematic only (``signoff sim --samples 0 --schematic signoff/novagm.toml
headroom`` with the sizes edited in the netlist), and none is kept. The row
stays open with its best figure from the drawn design, -0.24 V at ss_cold.
