Series PMOS of range_switch over its budget
===========================================

The first netlist of range_switch had a 10/0.45 PMOS (two fingers) in each
series gate. On the range_switch bench at ss_cold, with vcm at 1.76 V from
bias_core at code 16, the PMOS half alone read 5.7 kohm at vcm - 0.3 V
against its 5 kohm budget. The source sits 1.5 V below the n-well at vdd
there, and the body effect leaves little overdrive with the gate at vss.

MPP and MPN are now 16/0.45 in two fingers. The PMOS half alone reads
3.60 kohm at ss_cold, and the whole gate reads 0.39 to 0.98 kohm over
vcm +- 0.3 V at the five corners. The off-state capacitance of a node pin
rose from 6.9 to 9.2 fF at ss_cold, against a budget of 316 fF
(``signoff sim -j 1 --samples 0 signoff/novagm.toml range_switch --corner
ss_cold``).

Note that vcm at ss_cold is 1.76 V since bias_core was changed for
headroom, not the 1.98 V that the design review assumed. At the lower
level the NMOS half carries the low end of the swing at every corner, so the
PMOS half alone exceeds 5 kohm away from ss_cold (5.6 kohm at tt, 52 kohm
at ff_cold) while the whole gate stays under 1 kohm.
