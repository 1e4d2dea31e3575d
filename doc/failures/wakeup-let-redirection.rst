Wake-up bench condition read as a file redirection
==================================================

The wake-up deck was given conditions so that the power-down current is read
hot only and the code-31 supply current at room temperature only. The first
form, ``let room = fscale < 1.5``, made ngspice read ``<`` as an input
redirection from a file named 1.5. The vector was never set, the following
``if`` stopped the run, and on the schematic at tt every row of the bench
had no value (``signoff sim --schematic wakeup --corner tt``).

The comparisons are now in ``if`` lines and in ``let ... = fscale lt 1.5``.
The bench reads the power-down current at ff_hot and the code-31 supply
current at tt, and neither at the other, on the schematic at tt and ff_hot
with the deck of commit 8bc8348.
