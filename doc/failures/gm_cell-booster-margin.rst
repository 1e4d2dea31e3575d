Booster phase margin of 51 to 55 degrees
========================================

The NMOS mirror of the booster, at a quarter of the unit size, put a pole near
5 MHz below the loop's 12 to 24 MHz unity-gain frequency.

The mirror is now 0.5/2 and a 25 fF cap_cmim sits on the M1 gate, which gives
81 to 83 degrees at tt.
