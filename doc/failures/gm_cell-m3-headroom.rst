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
ff_hot runs out before M3 at ss_hot is met. A fix needs a vbpc that places
c4 within about 0.06 V of the best point at every corner, for example from
a replica of M4 at its saturation edge, or a lower vcm at the slow corners,
which the M2 triode margin at ff_cold (-0.013 V) and the tail MG6 at ff_hot
(0.10 V) leave little room for. RC stays at 84 um and the row stays open.
