v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {}
V {}
S {}
E {}
T {Trim DAC} -200 -420 0 0 0.6 0.6 {}
C {iopin.sym} -200 -320 0 1 {name=p0 lab=trim4}
C {iopin.sym} -200 -290 0 1 {name=p1 lab=trim3}
C {iopin.sym} -200 -260 0 1 {name=p2 lab=trim2}
C {iopin.sym} -200 -230 0 1 {name=p3 lab=trim1}
C {iopin.sym} -200 -200 0 1 {name=p4 lab=trim0}
C {iopin.sym} -200 -170 0 1 {name=p5 lab=en}
C {iopin.sym} -200 -140 0 1 {name=p6 lab=vd2}
C {iopin.sym} -200 -110 0 1 {name=p7 lab=vbf}
C {iopin.sym} -200 -80 0 1 {name=p8 lab=vdd}
C {iopin.sym} -200 -50 0 1 {name=p9 lab=vss}
C {iopin.sym} -200 -20 0 1 {name=p10 lab=vcm}
T {Fixed sink} 140 -320 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -200 0 0 {name=MFIX l=4u w=4.45u ng=1 m="1 as=2.67p ad=2.67p ps=10.1u pd=10.1u" model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l0 sig_type=std_logic lab=vd2}
C {lab_pin.sym} 180 -200 0 0 {name=l1 sig_type=std_logic lab=vbf}
C {lab_pin.sym} 220 -170 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -200 0 1 {name=l3 sig_type=std_logic lab=vss}
T {0.6 ID2sat} 380 -210 0 0 0.2 0.2 {}
T {Unit master} 140 -92 0 0 0.4 0.4 {}
T {The master carries a copy of the fixed sink, so a unit is 1/34.4 of it and x
stays 0.06 at code 31. The master width was tuned at tt.} 140 -42 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 88 0 0 {name=MFC l=4u w=4.63u ng=1 m="1 as=2.778p ad=2.778p ps=10.46u pd=10.46u" model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 58 0 1 {name=l4 sig_type=std_logic lab=vfc}
C {lab_pin.sym} 180 88 0 0 {name=l5 sig_type=std_logic lab=vbf}
C {lab_pin.sym} 220 118 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 88 0 1 {name=l7 sig_type=std_logic lab=vss}
T {MFIX copy, cascoded, width tuned at tt} 380 78 0 0 0.2 0.2 {}
T {Master cascode} 660 436 0 0 0.4 0.4 {}
T {vpu follows the supply. Without MFCC the unit current rose 1 % from 3.0 to 3.6 V
and moved fc by about 0.8 %. vcm is a fixed level here and carries no current into the gate.} 660 486 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 596 0 0 {name=MFCC l=4u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 566 0 1 {name=l172 sig_type=std_logic lab=vpu}
C {lab_pin.sym} 700 596 0 0 {name=l173 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 740 626 0 1 {name=l174 sig_type=std_logic lab=vfc}
C {lab_pin.sym} 740 596 0 1 {name=l175 sig_type=std_logic lab=vss}
T {long, so MFC sits near MFIX's vds} 900 586 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 215 0 0 {name=MUM1 l=10u w=9.71u ng=1 m="1 as=5.826p ad=5.826p ps=20.62u pd=20.62u" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 185 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 215 0 0 {name=l9 sig_type=std_logic lab=vpu}
C {lab_pin.sym} 220 245 0 1 {name=l10 sig_type=std_logic lab=vpu}
C {lab_pin.sym} 220 215 0 1 {name=l11 sig_type=std_logic lab=vdd}
T {34.4 units in four} 380 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 342 0 0 {name=MUM2 l=10u w=9.71u ng=1 m="1 as=5.826p ad=5.826p ps=20.62u pd=20.62u" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 312 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 342 0 0 {name=l13 sig_type=std_logic lab=vpu}
C {lab_pin.sym} 220 372 0 1 {name=l14 sig_type=std_logic lab=vpu}
C {lab_pin.sym} 220 342 0 1 {name=l15 sig_type=std_logic lab=vdd}
T {34.4 units in four} 380 332 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 469 0 0 {name=MUM3 l=10u w=9.71u ng=1 m="1 as=5.826p ad=5.826p ps=20.62u pd=20.62u" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 439 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 469 0 0 {name=l17 sig_type=std_logic lab=vpu}
C {lab_pin.sym} 220 499 0 1 {name=l18 sig_type=std_logic lab=vpu}
C {lab_pin.sym} 220 469 0 1 {name=l19 sig_type=std_logic lab=vdd}
T {34.4 units in four} 380 459 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 596 0 0 {name=MUM4 l=10u w=9.71u ng=1 m="1 as=5.826p ad=5.826p ps=20.62u pd=20.62u" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 566 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 596 0 0 {name=l21 sig_type=std_logic lab=vpu}
C {lab_pin.sym} 220 626 0 1 {name=l22 sig_type=std_logic lab=vpu}
C {lab_pin.sym} 220 596 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {34.4 units in four} 380 586 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 723 0 0 {name=MOFFVPU l=0.4u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 693 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 723 0 0 {name=l25 sig_type=std_logic lab=en}
C {lab_pin.sym} 220 753 0 1 {name=l26 sig_type=std_logic lab=vpu}
C {lab_pin.sym} 220 723 0 1 {name=l27 sig_type=std_logic lab=vdd}
T {clamp} 380 713 0 0 0.2 0.2 {}
T {Bit switches} 660 -320 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -200 0 0 {name=MS4 l=0.5u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -230 0 1 {name=l28 sig_type=std_logic lab=sw4}
C {lab_pin.sym} 700 -200 0 0 {name=l29 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 740 -170 0 1 {name=l30 sig_type=std_logic lab=vd2}
C {lab_pin.sym} 740 -200 0 1 {name=l31 sig_type=std_logic lab=vss}
T {switch} 900 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -72 0 0 {name=MS3 l=0.5u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -102 0 1 {name=l32 sig_type=std_logic lab=sw3}
C {lab_pin.sym} 700 -72 0 0 {name=l33 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 740 -42 0 1 {name=l34 sig_type=std_logic lab=vd2}
C {lab_pin.sym} 740 -72 0 1 {name=l35 sig_type=std_logic lab=vss}
T {switch} 900 -82 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 55 0 0 {name=MS2 l=0.5u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 25 0 1 {name=l36 sig_type=std_logic lab=sw2}
C {lab_pin.sym} 700 55 0 0 {name=l37 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 740 85 0 1 {name=l38 sig_type=std_logic lab=vd2}
C {lab_pin.sym} 740 55 0 1 {name=l39 sig_type=std_logic lab=vss}
T {switch} 900 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 182 0 0 {name=MS1 l=0.5u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 152 0 1 {name=l40 sig_type=std_logic lab=sw1}
C {lab_pin.sym} 700 182 0 0 {name=l41 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 740 212 0 1 {name=l42 sig_type=std_logic lab=vd2}
C {lab_pin.sym} 740 182 0 1 {name=l43 sig_type=std_logic lab=vss}
T {switch} 900 172 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 309 0 0 {name=MS0 l=0.5u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 279 0 1 {name=l44 sig_type=std_logic lab=sw0}
C {lab_pin.sym} 700 309 0 0 {name=l45 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 740 339 0 1 {name=l46 sig_type=std_logic lab=vd2}
C {lab_pin.sym} 740 309 0 1 {name=l47 sig_type=std_logic lab=vss}
T {switch} 900 299 0 0 0.2 0.2 {}
T {Units} 1180 -320 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -200 0 0 {name=MU4_1 l=10u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 -230 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -200 0 0 {name=l49 sig_type=std_logic lab=vpu}
C {lab_pin.sym} 1260 -170 0 1 {name=l50 sig_type=std_logic lab=sw4}
C {lab_pin.sym} 1260 -200 0 1 {name=l51 sig_type=std_logic lab=vdd}
T {unit, dx ID2sat} 1420 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -72 0 0 {name=MU4_2 l=10u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 -102 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -72 0 0 {name=l53 sig_type=std_logic lab=vpu}
C {lab_pin.sym} 1260 -42 0 1 {name=l54 sig_type=std_logic lab=sw4}
C {lab_pin.sym} 1260 -72 0 1 {name=l55 sig_type=std_logic lab=vdd}
T {unit, dx ID2sat} 1420 -82 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 55 0 0 {name=MU4_3 l=10u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 25 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 55 0 0 {name=l57 sig_type=std_logic lab=vpu}
C {lab_pin.sym} 1260 85 0 1 {name=l58 sig_type=std_logic lab=sw4}
C {lab_pin.sym} 1260 55 0 1 {name=l59 sig_type=std_logic lab=vdd}
T {unit, dx ID2sat} 1420 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 182 0 0 {name=MU4_4 l=10u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 152 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 182 0 0 {name=l61 sig_type=std_logic lab=vpu}
C {lab_pin.sym} 1260 212 0 1 {name=l62 sig_type=std_logic lab=sw4}
C {lab_pin.sym} 1260 182 0 1 {name=l63 sig_type=std_logic lab=vdd}
T {unit, dx ID2sat} 1420 172 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 309 0 0 {name=MU4_5 l=10u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 279 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 309 0 0 {name=l65 sig_type=std_logic lab=vpu}
C {lab_pin.sym} 1260 339 0 1 {name=l66 sig_type=std_logic lab=sw4}
C {lab_pin.sym} 1260 309 0 1 {name=l67 sig_type=std_logic lab=vdd}
T {unit, dx ID2sat} 1420 299 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 436 0 0 {name=MU4_6 l=10u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 406 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 436 0 0 {name=l69 sig_type=std_logic lab=vpu}
C {lab_pin.sym} 1260 466 0 1 {name=l70 sig_type=std_logic lab=sw4}
C {lab_pin.sym} 1260 436 0 1 {name=l71 sig_type=std_logic lab=vdd}
T {unit, dx ID2sat} 1420 426 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 563 0 0 {name=MU4_7 l=10u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 533 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 563 0 0 {name=l73 sig_type=std_logic lab=vpu}
C {lab_pin.sym} 1260 593 0 1 {name=l74 sig_type=std_logic lab=sw4}
C {lab_pin.sym} 1260 563 0 1 {name=l75 sig_type=std_logic lab=vdd}
T {unit, dx ID2sat} 1420 553 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 690 0 0 {name=MU4_8 l=10u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 660 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 690 0 0 {name=l77 sig_type=std_logic lab=vpu}
C {lab_pin.sym} 1260 720 0 1 {name=l78 sig_type=std_logic lab=sw4}
C {lab_pin.sym} 1260 690 0 1 {name=l79 sig_type=std_logic lab=vdd}
T {unit, dx ID2sat} 1420 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 817 0 0 {name=MU4_9 l=10u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 787 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 817 0 0 {name=l81 sig_type=std_logic lab=vpu}
C {lab_pin.sym} 1260 847 0 1 {name=l82 sig_type=std_logic lab=sw4}
C {lab_pin.sym} 1260 817 0 1 {name=l83 sig_type=std_logic lab=vdd}
T {unit, dx ID2sat} 1420 807 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 944 0 0 {name=MU4_10 l=10u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 914 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 944 0 0 {name=l85 sig_type=std_logic lab=vpu}
C {lab_pin.sym} 1260 974 0 1 {name=l86 sig_type=std_logic lab=sw4}
C {lab_pin.sym} 1260 944 0 1 {name=l87 sig_type=std_logic lab=vdd}
T {unit, dx ID2sat} 1420 934 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 1071 0 0 {name=MU4_11 l=10u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1041 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1071 0 0 {name=l89 sig_type=std_logic lab=vpu}
C {lab_pin.sym} 1260 1101 0 1 {name=l90 sig_type=std_logic lab=sw4}
C {lab_pin.sym} 1260 1071 0 1 {name=l91 sig_type=std_logic lab=vdd}
T {unit, dx ID2sat} 1420 1061 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 1198 0 0 {name=MU4_12 l=10u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1168 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1198 0 0 {name=l93 sig_type=std_logic lab=vpu}
C {lab_pin.sym} 1260 1228 0 1 {name=l94 sig_type=std_logic lab=sw4}
C {lab_pin.sym} 1260 1198 0 1 {name=l95 sig_type=std_logic lab=vdd}
T {unit, dx ID2sat} 1420 1188 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 1325 0 0 {name=MU4_13 l=10u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1295 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1325 0 0 {name=l97 sig_type=std_logic lab=vpu}
C {lab_pin.sym} 1260 1355 0 1 {name=l98 sig_type=std_logic lab=sw4}
C {lab_pin.sym} 1260 1325 0 1 {name=l99 sig_type=std_logic lab=vdd}
T {unit, dx ID2sat} 1420 1315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 1452 0 0 {name=MU4_14 l=10u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1422 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1452 0 0 {name=l101 sig_type=std_logic lab=vpu}
C {lab_pin.sym} 1260 1482 0 1 {name=l102 sig_type=std_logic lab=sw4}
C {lab_pin.sym} 1260 1452 0 1 {name=l103 sig_type=std_logic lab=vdd}
T {unit, dx ID2sat} 1420 1442 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 1579 0 0 {name=MU4_15 l=10u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1549 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1579 0 0 {name=l105 sig_type=std_logic lab=vpu}
C {lab_pin.sym} 1260 1609 0 1 {name=l106 sig_type=std_logic lab=sw4}
C {lab_pin.sym} 1260 1579 0 1 {name=l107 sig_type=std_logic lab=vdd}
T {unit, dx ID2sat} 1420 1569 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 1706 0 0 {name=MU4_16 l=10u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1676 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1706 0 0 {name=l109 sig_type=std_logic lab=vpu}
C {lab_pin.sym} 1260 1736 0 1 {name=l110 sig_type=std_logic lab=sw4}
C {lab_pin.sym} 1260 1706 0 1 {name=l111 sig_type=std_logic lab=vdd}
T {unit, dx ID2sat} 1420 1696 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 1833 0 0 {name=MU3_1 l=10u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1803 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1833 0 0 {name=l113 sig_type=std_logic lab=vpu}
C {lab_pin.sym} 1260 1863 0 1 {name=l114 sig_type=std_logic lab=sw3}
C {lab_pin.sym} 1260 1833 0 1 {name=l115 sig_type=std_logic lab=vdd}
T {unit, dx ID2sat} 1420 1823 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 1960 0 0 {name=MU3_2 l=10u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1930 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1960 0 0 {name=l117 sig_type=std_logic lab=vpu}
C {lab_pin.sym} 1260 1990 0 1 {name=l118 sig_type=std_logic lab=sw3}
C {lab_pin.sym} 1260 1960 0 1 {name=l119 sig_type=std_logic lab=vdd}
T {unit, dx ID2sat} 1420 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 2087 0 0 {name=MU3_3 l=10u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 2057 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 2087 0 0 {name=l121 sig_type=std_logic lab=vpu}
C {lab_pin.sym} 1260 2117 0 1 {name=l122 sig_type=std_logic lab=sw3}
C {lab_pin.sym} 1260 2087 0 1 {name=l123 sig_type=std_logic lab=vdd}
T {unit, dx ID2sat} 1420 2077 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 2214 0 0 {name=MU3_4 l=10u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 2184 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 2214 0 0 {name=l125 sig_type=std_logic lab=vpu}
C {lab_pin.sym} 1260 2244 0 1 {name=l126 sig_type=std_logic lab=sw3}
C {lab_pin.sym} 1260 2214 0 1 {name=l127 sig_type=std_logic lab=vdd}
T {unit, dx ID2sat} 1420 2204 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 2341 0 0 {name=MU3_5 l=10u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 2311 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 2341 0 0 {name=l129 sig_type=std_logic lab=vpu}
C {lab_pin.sym} 1260 2371 0 1 {name=l130 sig_type=std_logic lab=sw3}
C {lab_pin.sym} 1260 2341 0 1 {name=l131 sig_type=std_logic lab=vdd}
T {unit, dx ID2sat} 1420 2331 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 2468 0 0 {name=MU3_6 l=10u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 2438 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 2468 0 0 {name=l133 sig_type=std_logic lab=vpu}
C {lab_pin.sym} 1260 2498 0 1 {name=l134 sig_type=std_logic lab=sw3}
C {lab_pin.sym} 1260 2468 0 1 {name=l135 sig_type=std_logic lab=vdd}
T {unit, dx ID2sat} 1420 2458 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 2595 0 0 {name=MU3_7 l=10u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 2565 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 2595 0 0 {name=l137 sig_type=std_logic lab=vpu}
C {lab_pin.sym} 1260 2625 0 1 {name=l138 sig_type=std_logic lab=sw3}
C {lab_pin.sym} 1260 2595 0 1 {name=l139 sig_type=std_logic lab=vdd}
T {unit, dx ID2sat} 1420 2585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 2722 0 0 {name=MU3_8 l=10u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 2692 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 2722 0 0 {name=l141 sig_type=std_logic lab=vpu}
C {lab_pin.sym} 1260 2752 0 1 {name=l142 sig_type=std_logic lab=sw3}
C {lab_pin.sym} 1260 2722 0 1 {name=l143 sig_type=std_logic lab=vdd}
T {unit, dx ID2sat} 1420 2712 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 2849 0 0 {name=MU2_1 l=10u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 2819 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 2849 0 0 {name=l145 sig_type=std_logic lab=vpu}
C {lab_pin.sym} 1260 2879 0 1 {name=l146 sig_type=std_logic lab=sw2}
C {lab_pin.sym} 1260 2849 0 1 {name=l147 sig_type=std_logic lab=vdd}
T {unit, dx ID2sat} 1420 2839 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 2976 0 0 {name=MU2_2 l=10u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 2946 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 2976 0 0 {name=l149 sig_type=std_logic lab=vpu}
C {lab_pin.sym} 1260 3006 0 1 {name=l150 sig_type=std_logic lab=sw2}
C {lab_pin.sym} 1260 2976 0 1 {name=l151 sig_type=std_logic lab=vdd}
T {unit, dx ID2sat} 1420 2966 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 3103 0 0 {name=MU2_3 l=10u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 3073 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 3103 0 0 {name=l153 sig_type=std_logic lab=vpu}
C {lab_pin.sym} 1260 3133 0 1 {name=l154 sig_type=std_logic lab=sw2}
C {lab_pin.sym} 1260 3103 0 1 {name=l155 sig_type=std_logic lab=vdd}
T {unit, dx ID2sat} 1420 3093 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 3230 0 0 {name=MU2_4 l=10u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 3200 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 3230 0 0 {name=l157 sig_type=std_logic lab=vpu}
C {lab_pin.sym} 1260 3260 0 1 {name=l158 sig_type=std_logic lab=sw2}
C {lab_pin.sym} 1260 3230 0 1 {name=l159 sig_type=std_logic lab=vdd}
T {unit, dx ID2sat} 1420 3220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 3357 0 0 {name=MU1_1 l=10u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 3327 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 3357 0 0 {name=l161 sig_type=std_logic lab=vpu}
C {lab_pin.sym} 1260 3387 0 1 {name=l162 sig_type=std_logic lab=sw1}
C {lab_pin.sym} 1260 3357 0 1 {name=l163 sig_type=std_logic lab=vdd}
T {unit, dx ID2sat} 1420 3347 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 3484 0 0 {name=MU1_2 l=10u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 3454 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 3484 0 0 {name=l165 sig_type=std_logic lab=vpu}
C {lab_pin.sym} 1260 3514 0 1 {name=l166 sig_type=std_logic lab=sw1}
C {lab_pin.sym} 1260 3484 0 1 {name=l167 sig_type=std_logic lab=vdd}
T {unit, dx ID2sat} 1420 3474 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 3611 0 0 {name=MU0_1 l=10u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 3581 0 1 {name=l168 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 3611 0 0 {name=l169 sig_type=std_logic lab=vpu}
C {lab_pin.sym} 1260 3641 0 1 {name=l170 sig_type=std_logic lab=sw0}
C {lab_pin.sym} 1260 3611 0 1 {name=l171 sig_type=std_logic lab=vdd}
T {unit, dx ID2sat} 1420 3601 0 0 0.2 0.2 {}
