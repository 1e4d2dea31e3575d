gm_cell layout
==============

.. image:: gm_cell_layout.png

The layout of gm_cell is drawn by ``layout/gm_cell.tcl`` in Magic, with the
kit's device generators. Every transistor is a tile with its own guard ring
(p-tap for NMOS, n-well tap for PMOS) and gate contacts at both ends. Tiles
stand in rows, NMOS at the bottom and PMOS above, then the sense resistors and
the capacitors. Between two rows lies a channel with one Metal3 track for each
net that enters it, reached by Metal2 stubs: source, drain and body go up to
the channel above their row, the gate goes down to the channel below. Nets
that enter more than one channel, and every pin, have a Metal4 spine on the
right. Each pin is a label on its spine, the loop-break pairs included.

Matching
--------

Devices that must match are placed as follows.

========================= ==============================================
Devices                   Placement
========================= ==============================================
M2A, M2B                  2 x 2 cross-coupled quad of half-width units, a
                          dummy at each end of both rows
M1A, M1B                  ABBA row of half-width units with dummies
M4A, M4B and MG6A, MG6B   ABAB rows of half-width units with dummies
MBOA/MBRA, MBOB/MBRB      side by side, same orientation
MBNA/MBMA, MBNB/MBMB      side by side, same orientation
MES, MER                  side by side, same orientation
MFP, MFN, MFR and MFBx    side by side in one row each
RP, RN                    40 interleaved stripes each, in one guard ring,
                          a dummy stripe at each end
CCP, CCN                  four squares each, crossed over two rows
MDP, MDF, MDR, MDS        one row of four, same orientation, a dummy at
                          each end
MDL1, MDL2                side by side, same orientation
========================= ==============================================

Split units add up to the schematic's width, so LVS merges them. The M2
units are 0.6 um wide against 1.2 um in the schematic, so the extracted cell
simulates the narrow-width model of the kit there.

Sizes
-----

The sizes are the table at the top of the script. A change of W or L is one
line there, and a matched group (for example the four booster inputs) shares
one entry. A device added to the device table and to no row is placed on a row
of its own below the resistors, so a small extra switch needs one line too.

Building and checking
---------------------

You draw the cell with ``make layout``, which writes
``build/layout/gm_cell.gds``. Magic leaves EXTBlock and nSD out of the rhigh
resistors, so ``layout/rhigh_layers.py`` adds them to the GDS afterwards.
You check it with::

    signoff run signoff/gm_cell.toml --out build/run_gm_cell

This runs KLayout DRC, LVS, the capacitance-only extraction and the row
gm_code16 at tt, ss_cold and ff_hot. The bench ``benches/gm_cell.sp`` holds
gm_cell alone and makes its bias lines from the 2 uA reference through
diode-connected kit devices. ``make layout-png`` redraws the plot above.

Results
-------

=============================== ============= =============
Figure                          Schematic     Extracted
=============================== ============= =============
DRC errors                      n/a           0
LVS                             n/a           match
Area                            n/a           84,976 um^2
Wiring capacitance              n/a           2,179 fF
gm_code16 at tt                 1.061 uS      1.024 uS
gm_code16 at ss_cold            1.215 uS      1.175 uS
gm_code16 at ff_hot             0.857 uS      0.827 uS
Trimmed code at tt (response)   14            15
fc at tt (response)             9.96 kHz      9.92 kHz
Gain at 1 kHz, tt (response)    0.038 dB      0.041 dB
CMFB phase margin, tt (cmfb)    65.0 deg      54.5 deg
=============================== ============= =============

The schematic Gm column is from ``signoff sim signoff/gm_cell.toml gm_cell
--schematic``, the extracted one from the signoff run. The response and cmfb
figures are from ``signoff sim signoff/novagm.toml response`` and ``cmfb``
at tt, with and without ``--schematic``.

Note that the CMFB phase margin of the extracted cell misses the 55 deg row at
tt (54.5 deg on nodes 1 and 2, code 0), so the error-amplifier wiring must be
shortened before the corners are run on it.
