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

After main's drain-reference follower was drawn (eight devices more, 2,179 fF
of wiring), the margin at tt is 54.5 deg, below the row. The remaining loss is capacitance to
the supplies on long nets (eas 41 fF and cmfb_in 28 fF among them), which a
placement of the error amplifier next to the sense resistors and the M4 pair
will shorten.
