HD3 of -36 dBc at code 31
=========================

At code 31 the drain-source voltage of M2, Vov_sat (1 - sqrt(x)), is about
0.48 V. At the lowest input of a 1 Vpp signal M2 leaves the triode region and
the cell's HD3 rises to -36 dBc.

This is not fixed. The trim picks code 16 at tt and codes 7 to 25 over the
corners, and the filter's HD3 is met at the trimmed code and at code 0. A code
near 31 is only picked at ss_hot, so the range of x is reviewed when the
corners close.
