Wake-up limited by the tail current
===================================

The ladder held every node at vdd in power-down. At wake-up the common mode
of each node had to come down to about vcm on the tail current alone, because
the CMFB can only turn M4 off. Into the 4.8 pF of CCP per side, and the 2 pF
load at the outputs, that is about 0.12 V/us, so the outputs took 15 us to
fall 1.9 V at ff_hot. The boosters also started at 0 V, which kept M1 off and
the tail current at zero for a further 3 to 5 us at ss_cold.

The ladder now holds its nodes at vss, and the M4 gates are held at vss in
power-down. At wake-up M4 starts fully on and lifts the nodes, and the
error amplifier can then drive M4 to twice its bias current, so the climb
does not depend on the tail. With the earlier booster reference the wake-up
time became 10.1 us at ff_hot and 15.9 us at ss_cold, against 22 and 24 us
before.
