* stack of a gm_cell in the form of the extraction
.subckt gm_cell inp inn outp outn vd2 vtn vbp vbpc vbf vcm vdd vss cmfb_out cmfb_in boost_a_out boost_a_in boost_b_out boost_b_in
+ vtr en enb
X1 vdd cmfb_in c4a vdd sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=8u
X2 c4a cmfb_in vdd vdd sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=8u
X3 vdd cmfb_in c4b vdd sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=8u
X4 vdd cmfb_in c4b vdd sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=8u
X5 c4a vbpc outn c4a sg13_hv_pmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=2u
X6 c4b vbpc outp c4b sg13_hv_pmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=2u
X7 vd2a boost_a_in outn vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=2u
X8 vd2a boost_a_in outn vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=2u
X9 vd2b boost_b_in outp vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=2u
X10 outp boost_b_in vd2b vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=2u
X11 tail inp vd2a vss sg13_hv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=20u
X12 tail inp vd2a vss sg13_hv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=20u
X13 tail inn vd2b vss sg13_hv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=20u
X14 tail inn vd2b vss sg13_hv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=20u
X15 vss vtn tail vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=2u
X16 vss vtn tail vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=2u
X17 tail vtn vss vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=2u
X18 vss vtn tail vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=2u
X19 vss vss vss vss sg13_hv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=20u
X20 vss enb tail vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u
X21 outp vss cap_cmim l=28.29u w=28.29u
.ends
