* novagm ladder

.subckt ladder inp inn outp outn en enb range vd2 vtr vtn vbp vbpc vbf vcm vdd vss

* fixed capacitor sides in um: each node's 10 kHz capacitance less its switched
* section, less half of its grounded load
.param side1=35.64 side2=53.70 side3=26.43

* each cell's loop-break pin pairs are joined here by wire

* node 1: Gin x2, GRs x2, G21
xgin1 inp inn n1p n1n vd2 vtn vbp vbpc vbf vcm vdd vss cmfb_gin1 cmfb_gin1 boost_a_gin1 boost_a_gin1 boost_b_gin1 boost_b_gin1 vtr en enb gm_cell
xgin2 inp inn n1p n1n vd2 vtn vbp vbpc vbf vcm vdd vss cmfb_gin2 cmfb_gin2 boost_a_gin2 boost_a_gin2 boost_b_gin2 boost_b_gin2 vtr en enb gm_cell
xgrs1 n1p n1n n1n n1p vd2 vtn vbp vbpc vbf vcm vdd vss cmfb_grs1 cmfb_grs1 boost_a_grs1 boost_a_grs1 boost_b_grs1 boost_b_grs1 vtr en enb gm_cell
xgrs2 n1p n1n n1n n1p vd2 vtn vbp vbpc vbf vcm vdd vss cmfb_grs2 cmfb_grs2 boost_a_grs2 boost_a_grs2 boost_b_grs2 boost_b_grs2 vtr en enb gm_cell
xg21 n2p n2n n1n n1p vd2 vtn vbp vbpc vbf vcm vdd vss cmfb_g21 cmfb_g21 boost_a_g21 boost_a_g21 boost_b_g21 boost_b_g21 vtr en enb gm_cell

* node 2: G12 x2, G32
xg12a n1p n1n n2p n2n vd2 vtn vbp vbpc vbf vcm vdd vss cmfb_g12a cmfb_g12a boost_a_g12a boost_a_g12a boost_b_g12a boost_b_g12a vtr en enb gm_cell
xg12b n1p n1n n2p n2n vd2 vtn vbp vbpc vbf vcm vdd vss cmfb_g12b cmfb_g12b boost_a_g12b boost_a_g12b boost_b_g12b boost_b_g12b vtr en enb gm_cell
xg32 outp outn n2n n2p vd2 vtn vbp vbpc vbf vcm vdd vss cmfb_g32 cmfb_g32 boost_a_g32 boost_a_g32 boost_b_g32 boost_b_g32 vtr en enb gm_cell

* node 3: G23, GRL
xg23 n2p n2n outp outn vd2 vtn vbp vbpc vbf vcm vdd vss cmfb_g23 cmfb_g23 boost_a_g23 boost_a_g23 boost_b_g23 boost_b_g23 vtr en enb gm_cell
xgrl outp outn outn outp vd2 vtn vbp vbpc vbf vcm vdd vss cmfb_grl cmfb_grl boost_a_grl boost_a_grl boost_b_grl boost_b_grl vtr en enb gm_cell

* fixed floating parts, as antiparallel cap_cmim pairs so that the bottom plates balance
xc1a n1p n1n cap_cmim w={side1*1u} l={side1*1u}
xc1b n1n n1p cap_cmim w={side1*1u} l={side1*1u}
xc2a n2p n2n cap_cmim w={side2*1u} l={side2*1u}
xc2b n2n n2p cap_cmim w={side2*1u} l={side2*1u}
xc3a outp outn cap_cmim w={side3*1u} l={side3*1u}
xc3b outn outp cap_cmim w={side3*1u} l={side3*1u}

* switched sections, half of each node's capacitance, in 7.8 pF range_switch units
* connected while range is low
xsw1a n1p n1n range vcm en vdd vss range_switch
xsw1b n1p n1n range vcm en vdd vss range_switch
xsw2a n2p n2n range vcm en vdd vss range_switch
xsw2b n2p n2n range vcm en vdd vss range_switch
xsw3 outp outn range vcm en vdd vss range_switch

* node hold in power-down: each node pulled to vss while en is low
* The cells then wake up from vss, where M4 lifts the nodes at twice its bias
* current. From vdd the tail current alone would have to pull them down, which
* takes over 15 us at ff_hot.
xhold1p n1p enb vss vss sg13_hv_nmos w=0.5u l=1u ng=1 m=1 as=0.3p ad=0.3p ps=2.2u pd=2.2u
xhold1n n1n enb vss vss sg13_hv_nmos w=0.5u l=1u ng=1 m=1 as=0.3p ad=0.3p ps=2.2u pd=2.2u
xhold2p n2p enb vss vss sg13_hv_nmos w=0.5u l=1u ng=1 m=1 as=0.3p ad=0.3p ps=2.2u pd=2.2u
xhold2n n2n enb vss vss sg13_hv_nmos w=0.5u l=1u ng=1 m=1 as=0.3p ad=0.3p ps=2.2u pd=2.2u
xhold3p outp enb vss vss sg13_hv_nmos w=0.5u l=1u ng=1 m=1 as=0.3p ad=0.3p ps=2.2u pd=2.2u
xhold3n outn enb vss vss sg13_hv_nmos w=0.5u l=1u ng=1 m=1 as=0.3p ad=0.3p ps=2.2u pd=2.2u

* wake-up clamps: followers from vdd, gate at vcm
* At enable they lift each node to a threshold below vcm ahead of the CM loop,
* which then slews only the last volt on M4. In use they sit at least 0.66 V
* below threshold, at ff_hot on the peak of a 1 Vpp input.
* Widths are 1 um for each cell output on the node (5, 3, 2), so that the
* three nodes rise together.
xwake1p vdd vcm n1p vss sg13_hv_nmos w=5u l=1u ng=1 m=1 as=3p ad=3p ps=11.2u pd=11.2u
xwake1n vdd vcm n1n vss sg13_hv_nmos w=5u l=1u ng=1 m=1 as=3p ad=3p ps=11.2u pd=11.2u
xwake2p vdd vcm n2p vss sg13_hv_nmos w=3u l=1u ng=1 m=1 as=1.8p ad=1.8p ps=7.2u pd=7.2u
xwake2n vdd vcm n2n vss sg13_hv_nmos w=3u l=1u ng=1 m=1 as=1.8p ad=1.8p ps=7.2u pd=7.2u
xwake3p vdd vcm outp vss sg13_hv_nmos w=2u l=1u ng=1 m=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
xwake3n vdd vcm outn vss sg13_hv_nmos w=2u l=1u ng=1 m=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u

* estimated wire loads: routes of about 600, 400 and 300 um per node side
xw1p n1p vss cparasitic c=60f
xw1n n1n vss cparasitic c=60f
xw2p n2p vss cparasitic c=40f
xw2n n2n vss cparasitic c=40f
xw3p outp vss cparasitic c=30f
xw3n outn vss cparasitic c=30f
xwip inp vss cparasitic c=20f
xwin inn vss cparasitic c=20f

.ends ladder
