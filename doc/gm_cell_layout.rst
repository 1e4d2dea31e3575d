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
CCP, CCN and CBA, CBB     four squares each, crossed over two rows
MDP/MDF, MDR/MDS          one row, each pair side by side in the same
                          orientation, a dummy at each end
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
``make pex`` then writes the netlist that every row simulates,
``build/pex/gm_cell.spice``: Magic's flat capacitance-only extraction
(``layout/extract.tcl``) with each rhigh body's capacitance handed to its
resistor's ends and each chain of 40 stripes joined into four sections
(``layout/pex.py``, design notes, section Extraction). You check the cell
with::

    signoff run signoff/gm_cell.toml

This runs KLayout DRC, LVS of Magic's extraction, the comparison of the
project's netlist with the schematic and with Magic's capacitance, the row
gm_code16 at tt, ss_cold and ff_hot, and the planted layout fault
layout_m2_unit_swapped, which LVS must catch. The bench
``benches/gm_cell.sp`` holds gm_cell alone and makes its bias lines from the
2 uA reference through diode-connected kit devices. ``make layout-png``
redraws the plot above.

Placement for the CMFB loop
---------------------------

The error amplifier (MET, MES, MER, MEP, MEPC, MENS, MENR, MEM1, MEM2) stands
at the right ends of its rows, and its inner nets (eas, ear, eat, cms, cmr,
c4e) have the spines nearest the cell, so their tracks are short. Every
inner net carries a label on its first track, so the extraction keeps the
schematic's names for the benches that probe them. What this placement
bought, and why the error amplifier's sizes changed as well, is in the design
failure note "CMFB phase margin lost to wiring capacitance".

Results
-------

The README's results table gives every row on the extracted cell beside the
schematic, each from its named sign-off run. DRC, LVS and the wiring
capacitance come from the last ``signoff run signoff/gm_cell.toml``
(figures gm_cell.area_um2 and gm_cell.wiring_fF in its report).
