Ratio errors of narrow devices
==============================

PMOS devices 0.5 um wide carried 14 % more than a quarter of the 2 um unit,
and a ratio set by stacking lengths was 10 % off. Both appeared as offset in
the error amplifier's current split.

The error amplifier's tail MET and the diode MEP are now identical devices, so
their width errors cancel, and no device in a ratio is narrower than 1 um.
