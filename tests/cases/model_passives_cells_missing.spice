* leaf cells with a range_switch of two 40 um squares

.subckt gm_cell inp inn outp outn
.ends gm_cell

