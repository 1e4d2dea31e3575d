Pole of the sense divider
=========================

The rhigh sense resistors of 5 Mohm each carry about 77 fF of distributed
capacitance, which put a pole under 1 MHz in the common-mode loop.

Each resistor is bypassed by a small cap_cmim (CFP, CFN), which cancels the
pole.
