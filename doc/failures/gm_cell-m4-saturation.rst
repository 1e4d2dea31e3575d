M4 at the edge of saturation
=============================

With a unit-size M3 and vbpc 0.25 V below vbp, M4 ran at 0.26 V across it
against 0.28 V of saturation voltage. Its output resistance fell and the
mirror ratio to the error amplifier's diode drifted.

M3 was made 8/2 and placed in its own well, with its body on its source. M4
now has about 0.5 V across it at tt.
