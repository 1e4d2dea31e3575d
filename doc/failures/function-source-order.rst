Function run changed by the order of its sources
================================================

With the 30 kHz tone added for the 20 kHz range, the function deck was first
written with its sources in a new order (both passband sources, then the
others), at an amplitude of 0.2/(2 + range) V. At range = 0 the printed
figures matched the earlier run, but function.txt did not: time points moved
by up to 45 ps and the output by up to 48 nV. The amplitudes and frequencies
evaluate to the same numbers at range = 0, so the order of the elements,
which ngspice builds its matrix in, is what changed the steps.

The 10 kHz range now keeps its four sources as they were, in their old order
and with their literal values, under ``.else`` of a ``.if (range > 0)`` block
that holds the three-tone sources. At tt on the schematic, function.txt is
again identical byte for byte to the run before the change.
