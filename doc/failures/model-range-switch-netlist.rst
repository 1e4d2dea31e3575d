Model bench without the range_switch cell
=========================================

After the range pin and the switched sections went into the ladder, the
``model`` bench stopped at its first block deck with "unknown subckt:
xloads.xsw1a ln1p ln1n xloads.range vcm en vdd vss range_switch". There were
two causes. The bench lists the cells that it simulates, and range_switch
was not among them, so $SIGNOFF_NETLIST held no range_switch. And the block
deck copied every line of the ladder except the gm_cells into its load
subcircuit, so the units came along with their range pin left as an inner
net that nothing drives.

range_switch is now listed for the ``model``, ``model_codes`` and
``model_cells`` benches. The load copy leaves the units out and keeps only
the lines that the model knows (cap_cmim across a node, the hold and wake-up
transistors, the wire loads). Each unit's section is read from the
range_switch's cap_cmim pair and simulated in the same deck with ideal
switches, on its own sources, and the model adds it to its node only in the
10 kHz range. A line that the reader does not know, a missing range_switch
or a unit on a node that no gm_cell drives now stops the bench with the line
named. With these changes ``signoff sim -j 1 --samples 0 signoff/novagm.toml
model --corner tt`` gives fc_error_pct 0.54 % in the 10 kHz range and 0.25 %
with ``--at range=1`` on the extracted gm_cell.
