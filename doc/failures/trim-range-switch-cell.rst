Trim bench without the range switch
===================================

The first trim run after the range pin was added stopped at its first tone
with "unknown subckt: ... range_switch" in both ranges. A command bench gets
only the cells named in its ``cell`` list, and the trim bench still named
gm_cell, bias_core and trim_dac, so the ladder's five switched sections had no
subcircuit.

range_switch is now in the trim bench's list. The drift, headroom and model
benches name the same three cells and need it as well.
