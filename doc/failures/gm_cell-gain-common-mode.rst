Passband gain against the node common mode
==========================================

``signoff sim signoff/novagm.toml response --corner tt`` gave 0.13 dB at 1 kHz
nominally and 0.69 dB in one of its 20 mismatch samples (sigma 0.27 dB),
against +-0.5 dB.

Gm depends on the input common mode. The M2 sources follow the gates while
the booster held the drains at the absolute vd2 line, so a common-mode shift
of the input changes VDS one for one. At code 16 VDS is about 0.13 V, so
1 mV of common mode moves Gm by close to 1 %. Gin reads the inputs at vcm,
while every other cell reads a ladder node whose common mode its CMFB loops
set 8 mV above vcm (the M4 and MEP current ratio). Under mismatch each node's
common mode moves by a few millivolts more, and each cell's Gm with it.

The tail-following drain reference that fixed the cold-corner HD3 (see "HD3
at the cold corners") removes this path, because VDS becomes vd2 - vtr,
independent of the input common mode. The same run then gives 0.008 dB
nominally and -0.21 to 0.17 dB over the 20 samples (sigma 0.10 dB), and the
spread of fc after trim falls from 189 Hz to 154 Hz (sigma).
