Loop-break pins left open
=========================

When the loop-break pin pairs were added to gm_cell, the M4 and M1 gate labels
kept their old net names, so the new input pins were connected to nothing.
The filter still worked, because the gates stayed on the driving nets, but the
booster bench read exactly zero current through its probe.

The four gate labels were renamed to cmfb_in, boost_a_in and boost_b_in, and
the benches were run again.
