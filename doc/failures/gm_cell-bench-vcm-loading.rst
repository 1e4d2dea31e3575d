Gm bench moved its own vcm
==========================

The own row gm_code16 read 0.799 uS at ff_hot on the extracted cell, under
its floor of 0.80 uS. The cell's outputs were held at vcm by voltage sources
tied to the bench's vcm node. With the outputs held, the CM loop is open and
M4 carries whatever the error amplifier sets, 1.65 uA at ff_hot against
1.11 uA in M2. The difference, about 1.1 uA for the two outputs, flowed into
the PMOS followers that make vcm and lifted vcm from 1.61 to 1.66 V. M2 then
sat at another operating point and Gm fell. A mirror at L = 8 reversed the
sign of the imbalance (M4 at 0.40 uA) and pulled vcm down to 1.49 V, which
is why Gm moved with the error amplifier's mirror length.

In the filter the CM loop is closed, M4 carries the tail's current and no
current reaches vcm, so the bench measured its own loading and not the cell.
The outputs of benches/gm_cell.sp, benches/gm.sp and benches/gm_pair.sp are
now held from a unity-gain copy of vcm. gm_code16 reads 0.925 uS at ff_hot
and 1.215 uS at ss_cold on the schematic, and 0.897 uS at ff_hot on the
extracted cell (``signoff sim signoff/gm_cell.toml gm_cell``, with and
without ``--schematic``). gm_pair_mismatch at tt moved by under 0.001 %
(1.890 % in its worst sample, ``signoff sim signoff/novagm.toml gm_pair``).

The error amplifier's mirror stays at L = 2. The L = 4 trial recorded in
"CMFB phase margin lost to wiring capacitance" is no longer needed for this
row.
