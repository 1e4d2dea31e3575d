* stack of a gm_cell in the form of the schematic netlist
.subckt gm_cell inp inn outp outn vd2 vtn vbp vbpc vbf vcm vdd vss cmfb_out cmfb_in boost_a_out boost_a_in boost_b_out boost_b_in
+ vtr en enb
XM4A c4a cmfb_in vdd vdd sg13_hv_pmos w=4u l=8u ng=1 m=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
XM3A outn vbpc c4a c4a sg13_hv_pmos w=8u l=2u ng=1 m=1 as=4.8p ad=4.8p ps=17.2u pd=17.2u
XM1A outn boost_a_in vd2a vss sg13_hv_nmos w=4u l=2u ng=1 m=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
XM2A vd2a inp tail vss sg13_hv_nmos w=1.2u l=20u ng=1 m=1 as=0.72p ad=0.72p ps=3.6u pd=3.6u
XMG6A tail vtn vss vss sg13_hv_nmos w=4u l=2u ng=1 m=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
XM4B c4b cmfb_in vdd vdd sg13_hv_pmos w=4u l=8u ng=1 m=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
XM3B outp vbpc c4b c4b sg13_hv_pmos w=8u l=2u ng=1 m=1 as=4.8p ad=4.8p ps=17.2u pd=17.2u
XM1B outp boost_b_in vd2b vss sg13_hv_nmos w=4u l=2u ng=1 m=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
XM2B vd2b inn tail vss sg13_hv_nmos w=1.2u l=20u ng=1 m=1 as=0.72p ad=0.72p ps=3.6u pd=3.6u
XMG6B tail vtn vss vss sg13_hv_nmos w=4u l=2u ng=1 m=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
XMPDT tail enb vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
.ends
