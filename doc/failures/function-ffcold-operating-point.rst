No operating point in power-down at ff_cold
===========================================

The function bench starts its transient in power-down. At ff_cold the
operating point failed with a singular matrix at the sense divider of a
gm_cell: with the followers and their bias off, the divider and the follower
outputs are held only by sub-femtoampere leakage at -20 C.

Every simulation now runs with a 10 Tohm shunt from each node to ground
(rshunt), which defines those nodes. It adds a few pA to the supply current,
against a power-down limit of 200 nA. A cell that holds its sense nodes in
power-down by itself is left for the layout pass.

The shunt has since been replaced by power-down clamps in gm_cell and
bias_core, which hold each of these nodes at a rail (see
gm_cell-power-down-nodes).
