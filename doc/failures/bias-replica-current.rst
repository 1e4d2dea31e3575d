M2 replica at 1.66 uA
=====================

The follower bias sink drew 0.47 uA out of the replica node, so the M2
replica ran at 1.66 uA instead of 1.70 uA and vcm moved by 11 mV.

The sink MNX was narrowed to 1.83 um.
