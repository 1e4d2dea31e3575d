Headroom bench with its common-mode loop open
=============================================

The first headroom bench held one cell's outputs at vcm +- 0.29 V with
voltage sources returned to the vcm pin, at codes 16 and 31. With the outputs
held, the CM loop is open: M4 carries whatever the error amplifier sets
rather than the tail's current, and the difference flows into the vcm
followers, as the failure note "Gm bench moved its own vcm" describes for the
Gm benches. The bench also held the output common mode exactly at vcm, while
in the filter the CM loop leaves it 14 to 65 mV above vcm, which M3 loses at
the high output. And it read the margins from device probes
(``@n.xcell.xm3b...``), which the extraction renumbers, so the row
m3_headroom had no value on the extracted cell.

The bench now drives one cell with its CM loop closed: the inputs sit at
vcm +- 0.25 V in both polarities, and a floating 0.58 V source between outp
and outn sets only the output difference. It runs at the trimmed code, found
on the whole macro in the same deck by the procedure's rule (findcode.ctl),
and at code 31. The margins come from twins, kit devices whose terminals copy
the cell's labelled nets through VCVS and which are sized like the parts of
each device in the netlist under test.

At tt on the schematic the two benches differ little at code 31 (M3 0.263 V
open, 0.250 V closed, ``signoff sim -j 1 --samples 0 --schematic
signoff/novagm.toml headroom --corner tt`` at commits 7cb3571 and 3a96b2b),
but the open bench read code 16 where the schematic trims to code 14. The row
now has a value on the extracted cell at every corner.
