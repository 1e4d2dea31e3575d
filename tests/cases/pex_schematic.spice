* schematic of gm_cell
.subckt gm_cell vss a
+ b c
R1 a c 1k
.ends
