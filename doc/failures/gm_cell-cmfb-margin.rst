CMFB phase margin of 38 degrees
===============================

A large M4 and a stacked diode put about 1 pF on the M4 gate node, driven by
a low-gm diode, so a pole near 500 kHz fell below the loop's unity-gain
frequency.

M4 went back to the vbp unit and the diode to a single 1/8 device, which gave
65 degrees. Wider error amplifier inputs then raised the unity-gain frequency
again, so the compensation capacitor on each output was raised to 2 pF.
