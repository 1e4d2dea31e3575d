Slow tail of the common-mode settling
=====================================

After the output common mode had slewed into place at wake-up, it
overshot by 70 to 100 mV and came back with a time constant of about 3 us,
which cost 5 to 8 us of the wake-up time.

The sense divider (RP, RN) with its bypass capacitors CFP and CFN leaves a
pole-zero pair at about 55 and 65 kHz, because cms also carries the MES gate
and the resistor bodies to ground. While the outputs slew, the sensed common
mode lags by the slew rate times R times that capacitance, and the lag then
decays with R times the total capacitance at cms.

RP and RN were halved to 850 um (2.75 Mohm each at tt). The lag and its time
constant both halve. The CMFB phase margin at ff_hot dropped from 59.4 to
57.7 degrees, and the divider current at full swing is still under half of
the follower bias.
