Output common-mode offset of 20 mV
=================================

The PMOS diode that drives the M4 gates ran at 1.1 V across it while M4 ran
at 0.26 V, so channel-length modulation gave a 20 mV offset of the output
common mode.

MEPC cascodes the diode from vbpc, so the diode sees the same drain voltage
as M4. The offset is now about 8 mV at tt, which is close to the 10 mV
wake-up band and is left for the next pass.
