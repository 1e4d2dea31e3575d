HD3 at the cold corners
=======================

The filter read -38.7 dBc at ff_cold and -40.8 dBc at ss_cold at code 0, and
-40.0 dBc at ff_cold's trimmed code, against the -40 dBc limit
(``signoff sim signoff/novagm.toml hd3 --corner ff_cold``).

No device leaves its region. One gm_cell with its outputs held at vcm and
0.25 V peak per side on its inputs (a hand ngspice deck on the ff_cold
header, code 0) keeps every saturated device at 0.16 V of margin or more and
M2 at least 0.26 V inside triode. The cell alone gives 0.82 % HD3 there.

The cause is the common source of the M2 pair. Its tail current is fixed, so
the even-order curvature of the two triode currents (mobility degradation)
makes the tail node ripple at twice the signal frequency, 0.9 mV at code 0
and 2.7 mV at code 16. The booster held each drain at the absolute vd2 line,
so VDS of M2 carried that ripple, and Gm = 0.5 beta VDS mixed it with the
signal into the third harmonic. The share grows as VDS shrinks, which is why
code 0 and the fast corners were worst. With the tail pinned by an ideal 1 uF
capacitor the cell falls to 0.53 %, and with the booster reference following
the tail through an ideal source to 0.52 %.

The fix makes the booster reference a local net, vdl = vd2 + tail - vtr. A
differential-difference follower in each cell (MDF, MDP, MDS, MDR over the
mirror MDL1, MDL2) builds it, and bias_core gives vtr from M2V, a follower of
M2's size at ID2sat below vcm. VDS is then vd2 - vtr whatever the tail does.
The follower's own noise moves both drains alike, so the differential output
does not see it (its share in the ``noise_breakdown`` run is under 0.001 %).

After the fix, ``hd3`` reads -42.5 dBc at ff_cold code 0 (-43.9 dBc at its
trimmed code 6) and -41.6 dBc at ss_cold code 0, with the worst of five
mismatch samples at -41.0 and -40.1 dBc. At ss_cold the cell alone is at
0.45 %, and the harmonic builds up through the cells that read node 2 and the
output, which swing 0.27 and 0.25 V peak per side.
