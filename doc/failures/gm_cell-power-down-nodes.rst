Floating nodes in power-down
============================

With en low every bias line sits at a rail, and many gm_cell and bias_core
nodes were left between two devices that were both off: the sense divider
(fp, cms, fn), cmr, the M4 gates, c4a and c4b, the tail, vd2a and vd2b, the
booster outputs, and in bias_core vbpa, vtna and vcmc. Their voltages were set
by leakage alone. At ff_cold the power-down operating point was singular at
cms, which is why a 10 Tohm shunt from every node to ground had been added to
the simulator options. The shunt also hid any such node in an extracted
layout.

Each of those nodes now has a minimum switch (0.5/0.5 um) that holds it at a
rail while en is low, and gm_cell takes en and enb from bias_core. The rails
were chosen so that no switch carries current in power-down: the ladder
nodes, the signal path, the boosters and the booster reference go to vss, the
sense divider to vdd, and the M4 gates to vss. The shunt is gone. The
power-down operating point converges in DC at every corner, and the current
is 3.5 nA at ff_hot.

The diode nodes (eas, ear, bma, bmb, dda) are held by their own diodes, and
bta and btb discharge through MBOA and MBOB into the clamped booster outputs.
