CMFB phase margin lost to wiring capacitance
============================================

The first clean layout (tracks at 0.9 um pitch, spines at 1.2 um) left the
CMFB phase margin at tt at 49.4 deg on nodes 1 and 2, code 0, against 65.0 deg
on the schematic and the 55 deg row. The run was ``signoff sim
signoff/novagm.toml cmfb --corner tt``.

Removing capacitors from the extracted netlist by hand showed the cause.
Without any wiring capacitance the margin was 65.4 deg. Without the capacitance
on the divider nets (fp, fn, cms and the resistor stripes) it was 55.5 deg, and
without that on the error amplifier and load nets (eas, ear, eat, cmfb_out,
cmfb_in, c4a, c4b, c4e) it was 64.2 deg. The largest single part was 41.6 fF
between eas and ear, whose tracks ran side by side in three channels because
the tracks were sorted by name.

The track pitch is now 1.6 um and the spine pitch 2.0 um, and the tracks of a
channel and the inner spines are taken from the two halves of the sorted list
in turn, so names that sort together are no longer neighbours. eas to ear fell
to 1.6 fF, the wiring capacitance from 2,170 to 1,862 fF, and the margin at tt
rose to 55.07 deg. The area grew from 53,159 to 74,681 um^2.

After the drain-reference follower was drawn (eight devices more, 2,179 fF
of wiring), the margin at tt was 54.5 deg, below the row.

Second attempt, placement. The error amplifier's devices went to the right
ends of their rows and its inner nets (eas, ear, eat, cms, cmr, c4e) got the
spines nearest the cell. With the project's own extraction (rhigh bodies on
their ends, see the note on the extracted ladder's operating point) this cut
eas from 78 to 52 fF and ear from 61 to 35 fF, but the margin stayed at
53.1 deg at tt and was 43.8 deg at ff_hot (``signoff sim -j 2 --samples 0
signoff/novagm.toml cmfb --corner tt,ff_hot``). With every wiring capacitor
taken out of that netlist the margin at ff_hot was 57.3 deg, so wiring costs
13.5 deg there, and the largest single parts were eas (3.1 deg at tt),
cmfb_out (2.9 deg), cmfb_in (2.2 deg) and the divider nets (2.2 deg).
cmfb_in carries 27 fF to vdd from the gates of the M4 units over their well,
which no placement removes.

Third attempt, the circuit. The cause is that the error amplifier's two
mirror poles, at eas (the diode MENS) and at cmfb_out (the diode MEP driving
M4's gates), lie close above the CM crossover, so every femtofarad of wiring
on them costs phase. Trials on the extracted netlist at ff_hot:

- MENS, MENR and the mirror at L = 4 instead of 8: 47.0 deg.
- Half of M4 on vbp, half on cmfb_in: 61.7 deg, but wake-up at ss_cold went
  from 19.3 to 26.1 us, because the loop gain halves.
- CCP and CCN 1.33 times larger: 50.2 deg, at the cost of area and wake-up.
- M4 of a quarter of its area: 52.0 deg; M4's flicker share at ff_cold puts
  the noise near 145 uV then (estimated from the breakdown, not simulated).
- The error amplifier's current doubled (MET 2/8) with MEP 2/8, so that
  M4 still carries ID2: 60.6 deg, but wake-up at ss_cold 21.0 us.

The fix keeps the loop gain and moves both mirror poles up: MET 2/8 (tail
ID2/2), the diodes MENS and MENR at 1/2, the mirror MEM1 and MEM2 at
0.875/2 each (1.75:1), and MEP at 1.75/8 with its cascode MEPC at 3.5/2, so
that M4's 4/8 still carries ID2 at balance. On the extracted cell the margin
is 66.0 deg at tt and 60.0 deg at ff_hot, its worst corner, and wake-up is
19.35 us at ss_hot, its worst corner (``signoff sim -j 4 --samples 0
signoff/novagm.toml cmfb`` and ``wakeup`` at the five corners). The supply
current at tt and code 31 rose by about 7 uA, to 91.5 uA against 100 uA.

The error amplifier's mirror at L = 2 carries a systematic offset, because
MEM's drain sits near 2.2 V and MENS's near 0.7 V. In the closed CM loop it
is a small shift of the output common mode. It once seemed to lower Gm at
code 16 (0.799 uS at ff_hot on the extracted cell, 0.852 uS with the mirror
at L = 4, which took wake-up at ss_cold to 20.75 us). That drop was the
bench's own vcm moving, see "Gm bench moved its own vcm", so L = 2 stays.
