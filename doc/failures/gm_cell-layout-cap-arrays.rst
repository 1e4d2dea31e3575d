Capacitor arrays shorted to the substrate
=========================================

The first layout drew CCP, CCN, CBA and CBB as 2 x 2 arrays of the kit's
cap_cmim generator (nx 2, ny 2), because one cap_cmim is limited to 30 um on a
side. LVS then found outp, outn, boost_a_out and boost_b_out shorted to vss
and to the substrate, and Magic extracted some units 29.69 um wide.

The generator sets FIXED_BBOX of an array to the box of one unit, not of the
whole array. The script placed the next tile against that box, so neighbouring
arrays overlapped and their plates merged.

Every capacitor is now drawn as single units of equal size (four squares of
28.285 um for CCP and CCN, four of 16.33 um for CBA and CBB), each placed as
its own tile with its own plate stubs, and the script stops when a capacitor
has not all of its squares in the rows. LVS merges the parallel units.
