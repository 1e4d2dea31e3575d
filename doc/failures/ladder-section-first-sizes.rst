Ladder sections sized from the plan's halves
============================================

The first switched sections were each exactly half of a node's computed
capacitance, and the fixed floating parts the rest. A one-off AC deck at
code 16 (``signoff sim --schematic --corner tt``, with and without ``--at
range=1``, not kept) read fc 10.699 kHz with range low against 10.717 kHz
for the ladder before the change, and a range ratio of 2.024. The series
gates' junction capacitance was on top of the halves.

The range_switch unit was reduced to two 50.92 um squares (7.8 pF) and each
fixed part raised by about 0.5 % of its node, so that the node keeps its
total with range low and halves with range high. The same deck then read
10.718 kHz and 21.431 kHz, a ratio of 2.000.
