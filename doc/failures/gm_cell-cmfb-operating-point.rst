CMFB bench without a DC operating point
=======================================

In the cmfb bench gmin and source stepping failed at every corner with more
than one cell, and ngspice fell back to a transient operating point. At
ss_cold the node 3 loop then showed no unity-gain crossing at all, so the
phase margin was read around a state that had not settled.

The cells in that bench are open differentially: their inputs sit at vcm
and nothing but the output resistance of the cascodes defines the
differential output. In the ladder the resistive cells close that mode. Each
node share in the bench now has a resistor across its outputs for the
ladder's differential DC path (2.5, 1.5 and 2 Mohm for a Gm of about
1 uS), and the booster bench has the node 1 value. The loop gains do not see
them, because both sides carry the same current. The DC operating point now
converges at every corner and code in both benches.
