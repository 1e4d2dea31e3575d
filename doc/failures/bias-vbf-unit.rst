vbf unit 9 % low
================

The 1 um wide vbf unit carried 0.194 uA, 9 % less than the width ratio to a
9.4 um reference diode predicts, because of the narrow-width effect.

The reference diode was shrunk to 8.58 um and the ID2sat mirrors retuned to
7.12 um.
