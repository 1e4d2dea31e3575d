v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {}
V {}
S {}
E {}
T {Bias core} -200 -420 0 0 0.6 0.6 {}
C {iopin.sym} -200 -320 0 1 {name=p0 lab=iref}
C {iopin.sym} -200 -290 0 1 {name=p1 lab=en}
C {iopin.sym} -200 -260 0 1 {name=p2 lab=vcm}
C {iopin.sym} -200 -230 0 1 {name=p3 lab=vd2}
C {iopin.sym} -200 -200 0 1 {name=p4 lab=vtn}
C {iopin.sym} -200 -170 0 1 {name=p5 lab=vbp}
C {iopin.sym} -200 -140 0 1 {name=p6 lab=vbpc}
C {iopin.sym} -200 -110 0 1 {name=p7 lab=vbf}
C {iopin.sym} -200 -80 0 1 {name=p8 lab=vdd}
C {iopin.sym} -200 -50 0 1 {name=p9 lab=vss}
C {iopin.sym} -200 -20 0 1 {name=p10 lab=vtr}
T {Reference and vbf} 140 -320 0 0 0.4 0.4 {}
T {The reference diode is the vbf line. Its width sets a 1u/4u unit to ID2sat/8.} 140 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -140 0 0 {name=MSWI l=0.5u w=2u ng=1 m="1 as=1.2p ad=1.2p ps=5.2u pd=5.2u" model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=l0 sig_type=std_logic lab=iref}
C {lab_pin.sym} 180 -140 0 0 {name=l1 sig_type=std_logic lab=en}
C {lab_pin.sym} 220 -110 0 1 {name=l2 sig_type=std_logic lab=vbf}
C {lab_pin.sym} 220 -140 0 1 {name=l3 sig_type=std_logic lab=vss}
T {series switch, low drop} 380 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -12 0 0 {name=MREF l=4u w=8.58u ng=1 m="1 as=5.148p ad=5.148p ps=18.36u pd=18.36u" model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -42 0 1 {name=l4 sig_type=std_logic lab=vbf}
C {lab_pin.sym} 180 -12 0 0 {name=l5 sig_type=std_logic lab=vbf}
C {lab_pin.sym} 220 18 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -12 0 1 {name=l7 sig_type=std_logic lab=vss}
T {2 uA, vbf unit gets ID2sat/8} 380 -22 0 0 0.2 0.2 {}
T {PMOS master} 140 95 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 215 0 0 {name=MNP l=4u w=7.12u ng=1 m="1 as=4.272p ad=4.272p ps=15.44u pd=15.44u" model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 185 0 1 {name=l8 sig_type=std_logic lab=vpm}
C {lab_pin.sym} 180 215 0 0 {name=l9 sig_type=std_logic lab=vbf}
C {lab_pin.sym} 220 245 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 215 0 1 {name=l11 sig_type=std_logic lab=vss}
T {ID2sat, 17:20 of iref} 380 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 342 0 0 {name=MPM l=4u w=4u ng=1 m="1 as=2.4p ad=2.4p ps=9.2u pd=9.2u" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 312 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 342 0 0 {name=l13 sig_type=std_logic lab=vpm}
C {lab_pin.sym} 220 372 0 1 {name=l14 sig_type=std_logic lab=vpm}
C {lab_pin.sym} 220 342 0 1 {name=l15 sig_type=std_logic lab=vdd}
T {master at ID2sat} 380 332 0 0 0.2 0.2 {}
T {vcm replica} 140 449 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 569 0 0 {name=MPCM l=4u w=5u ng=1 m="1 as=3p ad=3p ps=11.2u pd=11.2u" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 539 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 569 0 0 {name=l17 sig_type=std_logic lab=vpm}
C {lab_pin.sym} 220 599 0 1 {name=l18 sig_type=std_logic lab=vcmr}
C {lab_pin.sym} 220 569 0 1 {name=l19 sig_type=std_logic lab=vdd}
T {ID2sat plus follower bias} 380 559 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 696 0 0 {name=M2R l=20u w=1.2u ng=1 m="1 as=0.72p ad=0.72p ps=3.6u pd=3.6u" model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 666 0 1 {name=l20 sig_type=std_logic lab=vcmr}
C {lab_pin.sym} 180 696 0 0 {name=l21 sig_type=std_logic lab=vcmr}
C {lab_pin.sym} 220 726 0 1 {name=l22 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 220 696 0 1 {name=l23 sig_type=std_logic lab=vss}
T {M2 size, 24 um2} 380 686 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 823 0 0 {name=RTR w=0.5e-6 l=56e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 793 0 1 {name=l24 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 200 853 0 1 {name=l26 sig_type=std_logic lab=vss}
T {tail headroom, about 166k for 0.28 V at ID2sat} 380 813 0 0 0.2 0.2 {}
T {vcm follower} 660 -320 0 0 0.4 0.4 {}
T {Bodies sit at the sources so that MPX and MPF cancel. The pin sees about 46k.} 660 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -140 0 0 {name=MPX l=2u w=4u ng=1 m="1 as=2.4p ad=2.4p ps=9.2u pd=9.2u" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -170 0 1 {name=l32 sig_type=std_logic lab=vcmr}
C {lab_pin.sym} 700 -140 0 0 {name=l33 sig_type=std_logic lab=vcmg}
C {lab_pin.sym} 740 -110 0 1 {name=l34 sig_type=std_logic lab=vcmg}
C {lab_pin.sym} 740 -140 0 1 {name=l35 sig_type=std_logic lab=vcmr}
T {level shift at ID2sat/4} 900 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -12 0 0 {name=MNX l=4u w=1.83u ng=1 m="1 as=1.098p ad=1.098p ps=4.86u pd=4.86u" model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -42 0 1 {name=l36 sig_type=std_logic lab=vcmg}
C {lab_pin.sym} 700 -12 0 0 {name=l37 sig_type=std_logic lab=vbf}
C {lab_pin.sym} 740 18 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 -12 0 1 {name=l39 sig_type=std_logic lab=vss}
T {ID2sat/4} 900 -22 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 115 0 0 {name=MPF1 l=2u w=4u ng=1 m="1 as=2.4p ad=2.4p ps=9.2u pd=9.2u" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 85 0 1 {name=l40 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 700 115 0 0 {name=l41 sig_type=std_logic lab=vcmg}
C {lab_pin.sym} 740 145 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 115 0 1 {name=l43 sig_type=std_logic lab=vcm}
T {MPX copy} 900 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 242 0 0 {name=MPF2 l=2u w=4u ng=1 m="1 as=2.4p ad=2.4p ps=9.2u pd=9.2u" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 212 0 1 {name=l44 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 700 242 0 0 {name=l45 sig_type=std_logic lab=vcmg}
C {lab_pin.sym} 740 272 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 242 0 1 {name=l47 sig_type=std_logic lab=vcm}
T {MPX copy} 900 232 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 369 0 0 {name=MPF3 l=2u w=4u ng=1 m="1 as=2.4p ad=2.4p ps=9.2u pd=9.2u" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 339 0 1 {name=l48 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 700 369 0 0 {name=l49 sig_type=std_logic lab=vcmg}
C {lab_pin.sym} 740 399 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 369 0 1 {name=l51 sig_type=std_logic lab=vcm}
T {MPX copy} 900 359 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 496 0 0 {name=MPF4 l=2u w=4u ng=1 m="1 as=2.4p ad=2.4p ps=9.2u pd=9.2u" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 466 0 1 {name=l52 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 700 496 0 0 {name=l53 sig_type=std_logic lab=vcmg}
C {lab_pin.sym} 740 526 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 496 0 1 {name=l55 sig_type=std_logic lab=vcm}
T {MPX copy} 900 486 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 623 0 0 {name=MPFS l=4u w=4u ng=1 m="1 as=2.4p ad=2.4p ps=9.2u pd=9.2u" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 593 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 623 0 0 {name=l57 sig_type=std_logic lab=vpm}
C {lab_pin.sym} 740 653 0 1 {name=l58 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 740 623 0 1 {name=l59 sig_type=std_logic lab=vdd}
T {four times the MPX current} 900 613 0 0 0.2 0.2 {}
T {vcm start-up kick} 660 730 0 0 0.4 0.4 {}
T {MKICK charges the vcm pin while vcm is well below vcmr. Near the target MCL
outweighs MCA and pulls kick to vdd, which ends the kick without logic.} 660 780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 910 0 0 {name=MCA l=1u w=2u ng=1 m="1 as=1.2p ad=1.2p ps=5.2u pd=5.2u" model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 880 0 1 {name=l60 sig_type=std_logic lab=kick}
C {lab_pin.sym} 700 910 0 0 {name=l61 sig_type=std_logic lab=vcmr}
C {lab_pin.sym} 740 940 0 1 {name=l62 sig_type=std_logic lab=vcmc}
C {lab_pin.sym} 740 910 0 1 {name=l63 sig_type=std_logic lab=vss}
T {comparator pair} 900 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1037 0 0 {name=MCB l=1u w=2u ng=1 m="1 as=1.2p ad=1.2p ps=5.2u pd=5.2u" model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1007 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 1037 0 0 {name=l65 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 740 1067 0 1 {name=l66 sig_type=std_logic lab=vcmc}
C {lab_pin.sym} 740 1037 0 1 {name=l67 sig_type=std_logic lab=vss}
T {comparator pair} 900 1027 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1164 0 0 {name=MCT l=4u w=2u ng=1 m="1 as=1.2p ad=1.2p ps=5.2u pd=5.2u" model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1134 0 1 {name=l68 sig_type=std_logic lab=vcmc}
C {lab_pin.sym} 700 1164 0 0 {name=l69 sig_type=std_logic lab=vbf}
C {lab_pin.sym} 740 1194 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 1164 0 1 {name=l71 sig_type=std_logic lab=vss}
T {tail, ID2sat/4} 900 1154 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1291 0 0 {name=MCL l=4u w=0.8u ng=1 m="1 as=0.48p ad=0.48p ps=2.8u pd=2.8u" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1261 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 1291 0 0 {name=l73 sig_type=std_logic lab=vpm}
C {lab_pin.sym} 740 1321 0 1 {name=l74 sig_type=std_logic lab=kick}
C {lab_pin.sym} 740 1291 0 1 {name=l75 sig_type=std_logic lab=vdd}
T {load, 3/4 of the tail} 900 1281 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1418 0 0 {name=MKICK l=4u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1388 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 1418 0 0 {name=l77 sig_type=std_logic lab=kick}
C {lab_pin.sym} 740 1448 0 1 {name=l78 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 740 1418 0 1 {name=l79 sig_type=std_logic lab=vdd}
T {about 15 uA into 5 pF} 900 1408 0 0 0.2 0.2 {}
T {M0 and ID0 mirror} 1180 -320 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 -200 0 0 {name=M0 l=20u w=1.2u ng=1 m="1 as=0.72p ad=0.72p ps=3.6u pd=3.6u" model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -230 0 1 {name=l80 sig_type=std_logic lab=vp0}
C {lab_pin.sym} 1220 -200 0 0 {name=l81 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1260 -170 0 1 {name=l82 sig_type=std_logic lab=vd2}
C {lab_pin.sym} 1260 -200 0 1 {name=l83 sig_type=std_logic lab=vss}
T {M2 size, 24 um2} 1420 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -72 0 0 {name=MPD0 l=4u w=2u ng=1 m="1 as=1.2p ad=1.2p ps=5.2u pd=5.2u" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 -102 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -72 0 0 {name=l85 sig_type=std_logic lab=vp0}
C {lab_pin.sym} 1260 -42 0 1 {name=l86 sig_type=std_logic lab=vp0}
C {lab_pin.sym} 1260 -72 0 1 {name=l87 sig_type=std_logic lab=vdd}
T {1:1 ID0 mirror} 1420 -82 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 55 0 0 {name=MPE0 l=4u w=2u ng=1 m="1 as=1.2p ad=1.2p ps=5.2u pd=5.2u" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 25 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 55 0 0 {name=l89 sig_type=std_logic lab=vp0}
C {lab_pin.sym} 1260 85 0 1 {name=l90 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1260 55 0 1 {name=l91 sig_type=std_logic lab=vdd}
T {1:1 ID0 mirror} 1420 45 0 0 0.2 0.2 {}
T {vbp and vbpc} 1180 162 0 0 0.4 0.4 {}
T {MNB sinks ID2sat and MPE0 returns ID0, so the stack carries ID2. The RC drop
grows with ID2 and keeps the M4 replica saturated at every code.} 1180 212 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 342 0 0 {name=M4R l=4u w=2u ng=1 m="1 as=1.2p ad=1.2p ps=5.2u pd=5.2u" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 312 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 342 0 0 {name=l93 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1260 372 0 1 {name=l94 sig_type=std_logic lab=vbpa}
C {lab_pin.sym} 1260 342 0 1 {name=l95 sig_type=std_logic lab=vdd}
T {M4 unit} 1420 332 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 469 0 0 {name=M3R l=4u w=2u ng=1 m="1 as=1.2p ad=1.2p ps=5.2u pd=5.2u" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 439 0 1 {name=l96 sig_type=std_logic lab=vbpa}
C {lab_pin.sym} 1220 469 0 0 {name=l97 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1260 499 0 1 {name=l98 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1260 469 0 1 {name=l99 sig_type=std_logic lab=vdd}
T {M3 unit} 1420 459 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1240 596 0 0 {name=RC w=0.5e-6 l=84e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 566 0 1 {name=l100 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1240 626 0 1 {name=l101 sig_type=std_logic lab=vbpc}
T {about 270k} 1420 586 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 766 0 0 {name=MNB l=4u w=7.32u ng=1 m="1 as=4.392p ad=4.392p ps=15.84u pd=15.84u" model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 736 0 1 {name=l102 sig_type=std_logic lab=vnb}
C {lab_pin.sym} 1220 766 0 0 {name=l103 sig_type=std_logic lab=vbf}
C {lab_pin.sym} 1260 796 0 1 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 766 0 1 {name=l105 sig_type=std_logic lab=vss}
T {ID2sat, cascoded; width holds 17:20 at vds near vbf} 1420 756 0 0 0.2 0.2 {}
T {MNB cascode} 2220 -320 0 0 0.4 0.4 {}
T {vbpc follows the supply, and MNB's channel-length modulation moved fc by more than 1 % from 3.0 to 3.6 V.
MNBC holds MNB's drain at one vgs above ground. Its gate comes from two diodes rather than vcmr,
which keeps MNBC saturated at code 31 at 3.0 V on slow cold transistors.} 2220 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 -140 0 0 {name=MNBC l=4u w=7.32u ng=1 m="1 as=4.392p ad=4.392p ps=15.84u pd=15.84u" model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 -170 0 1 {name=l170 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2260 -140 0 0 {name=l171 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 2300 -110 0 1 {name=l172 sig_type=std_logic lab=vnb}
C {lab_pin.sym} 2300 -140 0 1 {name=l173 sig_type=std_logic lab=vss}
T {cascode, MNB size} 2440 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 -12 0 0 {name=MPCAS l=4u w=0.5u ng=1 m="1 as=0.3p ad=0.3p ps=2.2u pd=2.2u" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 -42 0 1 {name=l174 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2260 -12 0 0 {name=l175 sig_type=std_logic lab=vpm}
C {lab_pin.sym} 2300 18 0 1 {name=l176 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 2300 -12 0 1 {name=l177 sig_type=std_logic lab=vdd}
T {ID2sat/8 into the diodes} 2440 -22 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 115 0 0 {name=MNCAS1 l=4u w=0.88u ng=1 m="1 as=0.528p ad=0.528p ps=2.96u pd=2.96u" model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 85 0 1 {name=l178 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 2260 115 0 0 {name=l179 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 2300 145 0 1 {name=l180 sig_type=std_logic lab=vcasm}
C {lab_pin.sym} 2300 115 0 1 {name=l181 sig_type=std_logic lab=vss}
T {MNBC current density, same body bias} 2440 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 242 0 0 {name=MNCAS2 l=4u w=0.88u ng=1 m="1 as=0.528p ad=0.528p ps=2.96u pd=2.96u" model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 212 0 1 {name=l182 sig_type=std_logic lab=vcasm}
C {lab_pin.sym} 2260 242 0 0 {name=l183 sig_type=std_logic lab=vcasm}
C {lab_pin.sym} 2300 272 0 1 {name=l184 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2300 242 0 1 {name=l185 sig_type=std_logic lab=vss}
T {MNB current density} 2440 232 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 369 0 0 {name=MOFFVCAS l=0.5u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 339 0 1 {name=l186 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 2260 369 0 0 {name=l187 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2300 399 0 1 {name=l188 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2300 369 0 1 {name=l189 sig_type=std_logic lab=vss}
T {clamp} 2440 359 0 0 0.2 0.2 {}
T {vtn} 1180 873 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 993 0 0 {name=M4T l=4u w=2u ng=1 m="1 as=1.2p ad=1.2p ps=5.2u pd=5.2u" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 963 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 993 0 0 {name=l107 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1260 1023 0 1 {name=l108 sig_type=std_logic lab=vtna}
C {lab_pin.sym} 1260 993 0 1 {name=l109 sig_type=std_logic lab=vdd}
T {M4 unit} 1420 983 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 1120 0 0 {name=M3T l=4u w=2u ng=1 m="1 as=1.2p ad=1.2p ps=5.2u pd=5.2u" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1090 0 1 {name=l110 sig_type=std_logic lab=vtna}
C {lab_pin.sym} 1220 1120 0 0 {name=l111 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1260 1150 0 1 {name=l112 sig_type=std_logic lab=vtn}
C {lab_pin.sym} 1260 1120 0 1 {name=l113 sig_type=std_logic lab=vdd}
T {M3 unit} 1420 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 1247 0 0 {name=MTN l=2u w=4u ng=1 m="1 as=2.4p ad=2.4p ps=9.2u pd=9.2u" model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1217 0 1 {name=l114 sig_type=std_logic lab=vtn}
C {lab_pin.sym} 1220 1247 0 0 {name=l115 sig_type=std_logic lab=vtn}
C {lab_pin.sym} 1260 1277 0 1 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 1247 0 1 {name=l117 sig_type=std_logic lab=vss}
T {vtn unit} 1420 1237 0 0 0.2 0.2 {}
T {en complement} 1180 1354 0 0 0.4 0.4 {}
T {This inverter is the only logic in the bias. It drives the NMOS clamps.} 1180 1404 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 1534 0 0 {name=MINP l=1u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1504 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1534 0 0 {name=l119 sig_type=std_logic lab=en}
C {lab_pin.sym} 1260 1564 0 1 {name=l120 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1260 1534 0 1 {name=l121 sig_type=std_logic lab=vdd}
T {long L, low leakage} 1420 1524 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 1661 0 0 {name=MINN l=1u w=0.5u ng=1 m="1 as=0.3p ad=0.3p ps=2.2u pd=2.2u" model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1631 0 1 {name=l122 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1220 1661 0 0 {name=l123 sig_type=std_logic lab=en}
C {lab_pin.sym} 1260 1691 0 1 {name=l124 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 1661 0 1 {name=l125 sig_type=std_logic lab=vss}
T {long L, low leakage} 1420 1651 0 0 0.2 0.2 {}
T {Power-down clamps} 1700 -320 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 -200 0 0 {name=MOFFVBF l=0.5u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -230 0 1 {name=l126 sig_type=std_logic lab=vbf}
C {lab_pin.sym} 1740 -200 0 0 {name=l127 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1780 -170 0 1 {name=l128 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 -200 0 1 {name=l129 sig_type=std_logic lab=vss}
T {clamp} 1940 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 -72 0 0 {name=MOFFVTN l=0.5u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -102 0 1 {name=l130 sig_type=std_logic lab=vtn}
C {lab_pin.sym} 1740 -72 0 0 {name=l131 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1780 -42 0 1 {name=l132 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 -72 0 1 {name=l133 sig_type=std_logic lab=vss}
T {clamp} 1940 -82 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 55 0 0 {name=MOFFVCM l=0.5u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 25 0 1 {name=l134 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1740 55 0 0 {name=l135 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1780 85 0 1 {name=l136 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 55 0 1 {name=l137 sig_type=std_logic lab=vss}
T {clamp} 1940 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 182 0 0 {name=MOFFVCMR l=0.5u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 152 0 1 {name=l138 sig_type=std_logic lab=vcmr}
C {lab_pin.sym} 1740 182 0 0 {name=l139 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1780 212 0 1 {name=l140 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 182 0 1 {name=l141 sig_type=std_logic lab=vss}
T {clamp} 1940 172 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 309 0 0 {name=MOFFVD2 l=0.5u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 279 0 1 {name=l142 sig_type=std_logic lab=vd2}
C {lab_pin.sym} 1740 309 0 0 {name=l143 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1780 339 0 1 {name=l144 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 309 0 1 {name=l145 sig_type=std_logic lab=vss}
T {clamp} 1940 299 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 436 0 0 {name=MOFFVCMG l=0.5u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 406 0 1 {name=l146 sig_type=std_logic lab=vcmg}
C {lab_pin.sym} 1740 436 0 0 {name=l147 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1780 466 0 1 {name=l148 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 436 0 1 {name=l149 sig_type=std_logic lab=vss}
T {clamp} 1940 426 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 563 0 0 {name=MOFFVPM l=0.4u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 533 0 1 {name=l150 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 563 0 0 {name=l151 sig_type=std_logic lab=en}
C {lab_pin.sym} 1780 593 0 1 {name=l152 sig_type=std_logic lab=vpm}
C {lab_pin.sym} 1780 563 0 1 {name=l153 sig_type=std_logic lab=vdd}
T {clamp} 1940 553 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 690 0 0 {name=MOFFVBP l=0.4u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 660 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 690 0 0 {name=l155 sig_type=std_logic lab=en}
C {lab_pin.sym} 1780 720 0 1 {name=l156 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1780 690 0 1 {name=l157 sig_type=std_logic lab=vdd}
T {clamp} 1940 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 817 0 0 {name=MOFFVBPC l=0.4u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 787 0 1 {name=l158 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 817 0 0 {name=l159 sig_type=std_logic lab=en}
C {lab_pin.sym} 1780 847 0 1 {name=l160 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1780 817 0 1 {name=l161 sig_type=std_logic lab=vdd}
T {clamp} 1940 807 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 944 0 0 {name=MOFFVP0 l=0.4u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 914 0 1 {name=l162 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 944 0 0 {name=l163 sig_type=std_logic lab=en}
C {lab_pin.sym} 1780 974 0 1 {name=l164 sig_type=std_logic lab=vp0}
C {lab_pin.sym} 1780 944 0 1 {name=l165 sig_type=std_logic lab=vdd}
T {clamp} 1940 934 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 1071 0 0 {name=MOFFKICK l=0.4u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1041 0 1 {name=l166 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 1071 0 0 {name=l167 sig_type=std_logic lab=en}
C {lab_pin.sym} 1780 1101 0 1 {name=l168 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1780 1071 0 1 {name=l169 sig_type=std_logic lab=vdd}
T {clamp} 1940 1061 0 0 0.2 0.2 {}
T {Tail replica} 2800 -320 0 0 0.4 0.4 {}
T {vtr is one VGS of M2 at ID2sat below vcm, the source voltage that the thesis bias holds in every cell.
Each cell's drain reference is taken from it, so M2R's follower offsets do not reach VDS.} 2800 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2860 -120 0 0 {name=M2V l=20u w=1.2u ng=1 m="1 as=0.72p ad=0.72p ps=3.6u pd=3.6u" model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 -150 0 1 {name=l300 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2840 -120 0 0 {name=l301 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2880 -90 0 1 {name=l302 sig_type=std_logic lab=vtr}
C {lab_pin.sym} 2880 -120 0 1 {name=l303 sig_type=std_logic lab=vss}
T {follower: M2's size and body bias} 3020 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2860 20 0 0 {name=MVT l=4u w=7.12u ng=1 m="1 as=4.272p ad=4.272p ps=15.44u pd=15.44u" model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 -10 0 1 {name=l304 sig_type=std_logic lab=vtr}
C {lab_pin.sym} 2840 20 0 0 {name=l305 sig_type=std_logic lab=vbf}
C {lab_pin.sym} 2880 50 0 1 {name=l306 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2880 20 0 1 {name=l307 sig_type=std_logic lab=vss}
T {ID2sat, copy of MNB} 3020 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2860 160 0 0 {name=MOFFVTR l=0.5u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 130 0 1 {name=l308 sig_type=std_logic lab=vtr}
C {lab_pin.sym} 2840 160 0 0 {name=l309 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2880 190 0 1 {name=l310 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2880 160 0 1 {name=l311 sig_type=std_logic lab=vss}
T {clamp} 3020 150 0 0 0.2 0.2 {}
