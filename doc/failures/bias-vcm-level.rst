vcm at 2.24 V
=============

The tail replica under the M2 replica was two diode-connected vtn units, so
the replica's source sat at 0.66 V and vcm at 2.24 V. That left the PMOS load
about 0.47 V at 3.0 V with the output at its peak.

The diodes were replaced by an rhigh resistor of about 166 kohm (RTR), which
puts the replica's source, and so every cell's tail node, at about 0.28 V.
vcm is now 1.83 V at tt and the tail keeps 0.19 V of saturation margin.
