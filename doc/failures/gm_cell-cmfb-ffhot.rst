CMFB phase margin of 54 degrees at ff_hot
=========================================

The first run over the corners gave 54.2 degrees at ff_hot, code 31, on the
node 1 share, against the 55 degree limit. The unity-gain frequency rises with
the fast devices while the pole at the M4 gates stays.

CCP and CCN went from 2.0 to 2.4 pF, and the ladder's floating capacitors were
reduced to match. The worst margin is now 59.4 degrees at ff_hot.
