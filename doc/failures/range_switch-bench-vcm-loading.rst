Range switch bench moved its own vcm
====================================

The first range_switch bench tied the cell's vcm pin to the vcm of bias_core
and measured the PMOS half alone with rangeb pulled to vss. That also closes
the PMOS ties, so the plate source drove up to 0.3 V across a tie into
bias_core's vcm follower. vcm moved with the sweep, the node source that
follows vcm moved with it, and the PMOS half read 3.83 kohm at ss_cold
with 32 um of width, twice the 1.80 kohm it reads with vcm held.

The cell's vcm pin and the node sources now hang on a unity-gain copy of
bias_core's vcm, so the sweep sees the corner's level and nothing loads it.
In the filter the ties close only when the series gates open, and they carry
no current from a held plate.
