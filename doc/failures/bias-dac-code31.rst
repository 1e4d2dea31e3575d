ID0 near zero at code 31
========================

The DAC's 1/10 unit sources, at about 2.4 V across them, carried 12 % more
than 1/34.4 of the wide master diode. At code 31 their sum exceeded the fixed
sink, M0 cut off and vd2 ran up to 1.6 V.

The master was widened to four 9.71 um devices. The unit current still
depends on vdd, so x at code 31 is 0.073 at ff, 3.6 V.
