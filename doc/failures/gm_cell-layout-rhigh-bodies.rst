Extracted ladder with no DC operating point
===========================================

Once rshunt was gone from the sign-off's [spice] options (design review,
F4), the response bench on the extracted gm_cell did not find its operating
point. ngspice reported a singular matrix at two nets of the sense resistors,
then stepped gmin; ``signoff sim -j 1 --samples 0 signoff/novagm.toml response
--corner tt`` was stopped after 447 s without a result, where the schematic
takes about 32 s.

Cause: Magic's extraction gives each rhigh body (the unsalicided poly between
a stripe's two heads) a net of its own, which it names in the device record,
and hangs on it the body's capacitance: about 1.8 fF to the substrate and
0.54 fF to each neighbouring stripe. No device touches that net, so it has no
DC path. The sense resistors RP and RN are drawn as 40 stripes each, so each
gm_cell held 82 such nets, 820 in the ladder. rshunt had held them at DC
before, and hid them.

Fix: the rows simulate the project's own extraction (``make pex``, layout
user guide). It is Magic's flat extraction with the same settings as the
sign-off's, and layout/pex.py hands each body's capacitance to the two ends of
its stripe in halves, the pi model of a distributed RC line, and joins each
chain of 40 stripes into four sections, spreading each inner net's
capacitance over its section's ends by its place along it. Every device other
than the stripes, every net, and 2,203 of Magic's 2,219 fF stay (the 15 fF
left out lay between a body and its own ends, or between two ends that the
join makes one net). The response deck at tt, run by hand with ngspice on the
extracted cell, then takes 38 s of one thread, against 65 s with all 80
stripes kept, and gives the same fc and gain to 0.4 Hz and
1e-6 dB.
