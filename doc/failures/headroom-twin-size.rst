Headroom twins sized from the schematic
=======================================

The first twins of the headroom bench had the schematic's sizes (M2 1.2/20,
M4 4/8, M1 and MG6 4/2). On the extracted cell these devices are drawn as
parts (M2 as two 0.6/20 devices, M4 and M1 as two 2 um parts, MG6 as four),
and the narrow-width effect of the 0.6 um parts is large. The twins' currents
then no longer added up at the cell's nodes: at tt on code 16 the M1 twin
carried 1.588 uA into vd2a and the M2 twin 1.726 uA out of it, a 9 % error,
and the tail node was 7 % out (``signoff sim -j 1 --samples 0
signoff/novagm.toml headroom --corner tt``, extracted cell, first version of
the bench).

The bench now reads each device's parts from the netlist under test, gives
its twin the size of one part, and counts the parts when it checks that the
twins' currents balance at c4a, c4b, vd2a, vd2b, tail, outp and outn within
1 %. A twin on a wrong net or of a wrong size fails that check, and the run
then gives no figure.
