* ladder with known floating capacitors

.subckt ladder inp inn outp outn en enb range vcm vdd vss

.param side=40

xgin1 inp inn n1p n1n gm_cell
xgin2 inp inn n1p n1n gm_cell
xgrs1 n1p n1n n1n n1p gm_cell
xgrs2 n1p n1n n1n n1p gm_cell
xg21 n2p n2n n1n n1p gm_cell
xg12a n1p n1n n2p n2n gm_cell
xg12b n1p n1n n2p n2n gm_cell
xg32 outp outn n2n n2p gm_cell
xg23 n2p n2n outp outn gm_cell
xgrl outp outn outn outp gm_cell

* node 1: two pairs of 40 um squares, written two ways
xc1a n1p n1n cap_cmim w={side*1u} l={side*1u}
xc1b n1n n1p cap_cmim w={side*1u} l={side*1u}
XC1C n1p n1n cap_cmim w=40e-6 l=40e-6 m=1
XC1D n1n n1p cap_cmim w=40e-6 l=40e-6 m=1

* node 2: one pair of 40 um squares twice over
xc2a n2p n2n cap_cmim w=40u l=40u m=2
xc2b n2n n2p cap_cmim w=40u
+ l=40u m=2

* node 3: one pair
xc3a outp outn cap_cmim w=40u l=40u
xc3b outn outp cap_cmim w=40u l=40u

xsw1a n1p n1n range vcm en vdd vss range_switch
xsw1b n1n n1p range vcm en vdd vss range_switch
xsw2a n2p n2n range vcm en vdd vss range_switch
xsw2b n4p n4n range vcm en vdd vss range_switch
xsw3 outp outn range vcm en vdd vss range_switch

xhold1p n1p enb vss vss sg13_hv_nmos w=0.5u l=1u ng=1 m=1
xw1p n1p vss cparasitic c=60f
xwip inp vss cparasitic c=20f

.ends ladder
