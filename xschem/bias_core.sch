v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {}
V {}
S {}
E {}
T {Bias core} -200 -420 0 0 0.6 0.6 {}
T {Reference and vbf} 160 -260 0 0 0.4 0.4 {}
T {The reference diode is the vbf line. Its width sets a 1u/4u unit to ID2sat/8.} 160 -210 0 0 0.25 0.25 {}
T {series switch, low drop} 296 188 0 0 0.2 0.2 {}
T {1.99 uA} 264 188 0 1 0.2 0.2 {layer=4}
T {2 uA, vbf unit gets ID2sat/8} 264 338 0 1 0.2 0.2 {}
T {1.99 uA} 296 338 0 0 0.2 0.2 {layer=4}
T {master at ID2sat} 536 38 0 0 0.2 0.2 {}
T {1.71 uA} 504 38 0 1 0.2 0.2 {layer=4}
T {ID2sat, 17:20 of iref} 536 338 0 0 0.2 0.2 {}
T {1.71 uA} 504 338 0 1 0.2 0.2 {layer=4}
T {PMOS master} 440 -120 0 0 0.4 0.4 {}
T {vcm replica} 900 -260 0 0 0.4 0.4 {}
T {ID2sat plus follower bias} 1036 38 0 0 0.2 0.2 {}
T {2.13 uA} 1004 38 0 1 0.2 0.2 {layer=4}
T {M2 size, 24 um2} 1036 338 0 0 0.2 0.2 {}
T {1.72 uA} 1004 338 0 1 0.2 0.2 {layer=4}
T {tail headroom: rppd, about 134k for 0.23 V at ID2sat, since rhigh lifts vcm at ss_cold and drops the tail at ff_hot} 1036 648 0 0 0.2 0.2 {}
T {1.72 uA} 1004 648 0 1 0.2 0.2 {layer=4}
T {vcm follower} 1260 -260 0 0 0.4 0.4 {}
T {Bodies sit at the sources so that MPX and MPF cancel. The pin sees about 46k.} 1260 -210 0 0 0.25 0.25 {}
T {level shift at ID2sat/4} 1396 188 0 0 0.2 0.2 {}
T {0.41 uA} 1364 188 0 1 0.2 0.2 {layer=4}
T {ID2sat/4} 1396 488 0 0 0.2 0.2 {}
T {0.41 uA} 1364 488 0 1 0.2 0.2 {layer=4}
T {four times the MPX current} 1736 38 0 0 0.2 0.2 {}
T {1.71 uA} 1704 38 0 1 0.2 0.2 {layer=4}
T {MPX copy} 1736 338 0 0 0.2 0.2 {}
T {0.43 uA} 1704 338 0 1 0.2 0.2 {layer=4}
T {MPX copy} 2056 338 0 0 0.2 0.2 {}
T {0.43 uA} 2024 338 0 1 0.2 0.2 {layer=4}
T {MPX copy} 2376 338 0 0 0.2 0.2 {}
T {0.43 uA} 2344 338 0 1 0.2 0.2 {layer=4}
T {MPX copy} 2696 338 0 0 0.2 0.2 {}
T {0.43 uA} 2664 338 0 1 0.2 0.2 {layer=4}
T {clamp} 3036 488 0 0 0.2 0.2 {}
T {vcm start-up kick} 3100 -260 0 0 0.4 0.4 {}
T {MKICK charges the vcm pin while vcm is well below vcmr. Near the target MCL
outweighs MCA and pulls kick to vdd, which ends the kick without logic.} 3100 -210 0 0 0.25 0.25 {}
T {load, 3/4 of the tail} 3664 38 0 1 0.2 0.2 {}
T {0.21 uA} 3696 38 0 0 0.2 0.2 {layer=4}
T {comparator pair} 3664 338 0 1 0.2 0.2 {}
T {0.21 uA} 3696 338 0 0 0.2 0.2 {layer=4}
T {comparator pair} 3896 338 0 0 0.2 0.2 {}
T {0.23 uA} 3864 338 0 1 0.2 0.2 {layer=4}
T {tail, ID2sat/4} 3796 488 0 0 0.2 0.2 {}
T {0.45 uA} 3764 488 0 1 0.2 0.2 {layer=4}
T {about 15 uA into 5 pF} 3244 188 0 1 0.2 0.2 {}
T {off} 3276 188 0 0 0.2 0.2 {layer=4}
T {clamp, kick comparator tail} 4196 488 0 0 0.2 0.2 {}
T {clamp} 3344 38 0 1 0.2 0.2 {}
T {Tail replica} 4500 -260 0 0 0.4 0.4 {}
T {vtr is one VGS of M2 at ID2sat below vcm, the source voltage that the thesis bias holds in every cell.
Each cell's drain reference is taken from it, so M2R's follower offsets do not reach VDS.} 4500 -210 0 0 0.25 0.25 {}
T {follower: M2's size and body bias} 4636 188 0 0 0.2 0.2 {}
T {1.62 uA} 4604 188 0 1 0.2 0.2 {layer=4}
T {ID2sat, copy of MNB} 4636 338 0 0 0.2 0.2 {}
T {1.62 uA} 4604 338 0 1 0.2 0.2 {layer=4}
T {M0 and ID0 mirror} 160 840 0 0 0.4 0.4 {}
T {1:1 ID0 mirror} 464 1138 0 1 0.2 0.2 {}
T {0.53 uA} 496 1138 0 0 0.2 0.2 {layer=4}
T {1:1 ID0 mirror} 696 1138 0 0 0.2 0.2 {}
T {0.53 uA} 664 1138 0 1 0.2 0.2 {layer=4}
T {M2 size, 24 um2} 464 1438 0 1 0.2 0.2 {}
T {0.53 uA} 496 1438 0 0 0.2 0.2 {layer=4}
T {clamp} 304 1288 0 1 0.2 0.2 {}
T {vbp and vbpc} 860 840 0 0 0.4 0.4 {}
T {MNB sinks ID2sat and MPE0 returns ID0, so the stack carries ID2. M3R is an M3 unit, so M4R sees
about the drain voltage of the cells' M4, and the RC drop keeps both just saturated at ff_cold.} 860 890 0 0 0.25 0.25 {}
T {6 % under M4's W/L, so that the vbp mirrors keep their current with M3R saturated} 1116 1138 0 0 0.2 0.2 {}
T {1.16 uA} 1084 1138 0 1 0.2 0.2 {layer=4}
T {M3 unit} 1116 1288 0 0 0.2 0.2 {}
T {1.16 uA} 1084 1288 0 1 0.2 0.2 {layer=4}
T {cascode, MNB size} 1084 1588 0 1 0.2 0.2 {}
T {1.70 uA} 1116 1588 0 0 0.2 0.2 {layer=4}
T {ID2sat, cascoded; width holds 17:20 at vds near vbf} 1116 1738 0 0 0.2 0.2 {}
T {1.70 uA} 1084 1738 0 1 0.2 0.2 {layer=4}
T {146k at tt, the margin M4 needs at ff_cold} 1116 1448 0 0 0.2 0.2 {}
T {1.16 uA} 1084 1448 0 1 0.2 0.2 {layer=4}
T {clamp, M4R/M3R midpoint} 1436 1138 0 0 0.2 0.2 {}
T {MNB cascode} 1460 840 0 0 0.4 0.4 {}
T {vbpc follows the supply, and MNB's channel-length modulation moved fc by more than 1 % from 3.0 to 3.6 V.
MNBC holds MNB's drain at one vgs above ground. Its gate comes from two diodes rather than vcmr,
which keeps MNBC saturated at code 31 at 3.0 V on slow cold transistors.} 1460 890 0 0 0.25 0.25 {}
T {ID2sat/8 into the diodes} 1516 1588 0 0 0.2 0.2 {}
T {0.25 uA} 1484 1588 0 1 0.2 0.2 {layer=4}
T {MNBC current density, same body bias} 1516 1738 0 0 0.2 0.2 {}
T {0.25 uA} 1484 1738 0 1 0.2 0.2 {layer=4}
T {MNB current density} 1516 1888 0 0 0.2 0.2 {}
T {0.25 uA} 1484 1888 0 1 0.2 0.2 {layer=4}
T {clamp} 1896 1888 0 0 0.2 0.2 {}
T {vtn} 2340 840 0 0 0.4 0.4 {}
T {as M4R, so ID2 keeps its value} 2436 1138 0 0 0.2 0.2 {}
T {1.16 uA} 2404 1138 0 1 0.2 0.2 {layer=4}
T {M3 unit} 2436 1288 0 0 0.2 0.2 {}
T {1.16 uA} 2404 1288 0 1 0.2 0.2 {layer=4}
T {vtn unit} 2436 1438 0 0 0.2 0.2 {}
T {1.16 uA} 2404 1438 0 1 0.2 0.2 {layer=4}
T {clamp, M4T/M3T midpoint} 2756 1138 0 0 0.2 0.2 {}
T {en complement} 2900 840 0 0 0.4 0.4 {}
T {This inverter is the only logic in the bias. It drives the NMOS clamps.} 2900 890 0 0 0.25 0.25 {}
T {long L, low leakage} 3136 1138 0 0 0.2 0.2 {}
T {off} 3104 1138 0 1 0.2 0.2 {layer=4}
T {long L, low leakage} 3136 1288 0 0 0.2 0.2 {}
T {off} 3104 1288 0 1 0.2 0.2 {layer=4}
T {enb is brought out for the gm_cell clamps.} 2900 1400 0 0 0.25 0.25 {}
T {Power-down clamps} 3640 840 0 0 0.4 0.4 {}
T {clamp} 3736 1138 0 0 0.2 0.2 {}
T {clamp} 4056 1138 0 0 0.2 0.2 {}
T {clamp} 4376 1138 0 0 0.2 0.2 {}
T {clamp} 3736 1438 0 0 0.2 0.2 {}
T {clamp} 4056 1438 0 0 0.2 0.2 {}
T {clamp} 4376 1438 0 0 0.2 0.2 {}
T {clamp} 3736 1638 0 0 0.2 0.2 {}
T {clamp} 4056 1638 0 0 0.2 0.2 {}
T {clamp} 4376 1638 0 0 0.2 0.2 {}
T {Branch currents (green) are at tt, 3.3 V, 27 C and code 16, from an operating point of bias_core and trim_dac
in the block bench fixture. Every power-down clamp and the en inverter carry under 0.2 pA.} 160 2050 0 0 0.25 0.25 {}
N 280 180 280 270 {}
N 280 300 280 330 {}
N 320 300 480 300 {}
N 360 300 360 225 {}
N 360 225 280 225 {}
N 520 300 520 330 {}
N 520 0 520 -30 {}
N 520 30 520 270 {}
N 480 0 440 0 {}
N 440 0 440 75 {}
N 440 75 520 75 {}
N 440 0 440 -75 {}
N 1020 0 1020 -30 {}
N 440 -75 940 -75 {}
N 940 -75 940 0 {}
N 940 0 980 0 {}
N 1020 30 1020 270 {}
N 980 300 940 300 {}
N 940 300 940 225 {}
N 940 225 1020 225 {}
N 1020 330 1020 570 {}
N 1020 90 1380 90 {}
N 1380 90 1380 120 {}
N 1380 150 1380 120 {}
N 1340 150 1300 150 {}
N 1300 150 1300 225 {}
N 1300 225 1380 225 {}
N 1380 180 1380 420 {}
N 1380 450 1380 480 {}
N 1720 0 1720 -30 {}
N 940 -75 1640 -75 {}
N 1640 -75 1640 0 {}
N 1640 0 1680 0 {}
N 1720 30 1720 225 {}
N 1380 390 2610 390 {}
N 1720 225 1720 270 {}
N 1720 300 1720 270 {}
N 1680 300 1650 300 {}
N 1650 300 1650 390 {}
N 2040 225 2040 270 {}
N 2040 300 2040 270 {}
N 2000 300 1970 300 {}
N 1970 300 1970 390 {}
N 2360 225 2360 270 {}
N 2360 300 2360 270 {}
N 2320 300 2290 300 {}
N 2290 300 2290 390 {}
N 2680 225 2680 270 {}
N 2680 300 2680 270 {}
N 2640 300 2610 300 {}
N 2610 300 2610 390 {}
N 1720 225 2680 225 {}
N 2680 225 2760 225 {}
N 2610 390 3020 390 {}
N 3020 390 3020 420 {}
N 3020 450 3020 480 {}
N 3680 0 3680 -30 {}
N 3720 0 3760 0 {}
N 3760 0 3760 -75 {}
N 1640 -75 3760 -75 {}
N 3680 30 3680 270 {}
N 3680 330 3680 375 {}
N 3680 375 4180 375 {}
N 3880 330 3880 375 {}
N 3780 420 3780 375 {}
N 3780 450 3780 480 {}
N 4180 420 4180 375 {}
N 4180 450 4180 480 {}
N 3680 150 3300 150 {}
N 3360 30 3360 150 {}
N 3360 0 3360 -30 {}
N 3260 150 3260 120 {}
N 4620 180 4620 270 {}
N 4620 225 4540 225 {}
N 4620 300 4620 330 {}
N 480 1100 480 1070 {}
N 520 1100 640 1100 {}
N 560 1100 560 1175 {}
N 560 1175 480 1175 {}
N 480 1130 480 1370 {}
N 320 1250 320 1220 {}
N 320 1280 320 1325 {}
N 320 1325 480 1325 {}
N 680 1100 680 1070 {}
N 1100 1100 1100 1070 {}
N 1100 1130 1100 1220 {}
N 1100 1280 1100 1370 {}
N 1100 1325 980 1325 {}
N 980 1325 980 1100 {}
N 980 1100 1060 1100 {}
N 1100 1430 1100 1520 {}
N 680 1130 680 1475 {}
N 680 1475 1100 1475 {}
N 1100 1475 1160 1475 {}
N 1100 1580 1100 1670 {}
N 1100 1700 1100 1730 {}
N 1420 1100 1420 1070 {}
N 1100 1175 1420 1175 {}
N 1420 1175 1420 1130 {}
N 1500 1550 1500 1520 {}
N 1500 1580 1500 1670 {}
N 1140 1550 1200 1550 {}
N 1200 1550 1200 1625 {}
N 1200 1625 1500 1625 {}
N 1460 1700 1420 1700 {}
N 1420 1700 1420 1625 {}
N 1500 1730 1500 1820 {}
N 1460 1850 1420 1850 {}
N 1420 1850 1420 1775 {}
N 1420 1775 1500 1775 {}
N 1500 1850 1500 1880 {}
N 1500 1625 1880 1625 {}
N 1880 1625 1880 1820 {}
N 1880 1850 1880 1880 {}
N 2420 1100 2420 1070 {}
N 2420 1130 2420 1220 {}
N 2420 1280 2420 1370 {}
N 2380 1400 2340 1400 {}
N 2340 1400 2340 1325 {}
N 2340 1325 2420 1325 {}
N 2420 1400 2420 1430 {}
N 2740 1100 2740 1070 {}
N 2420 1175 2740 1175 {}
N 2740 1175 2740 1130 {}
N 3120 1100 3120 1070 {}
N 3080 1100 3040 1100 {}
N 3040 1100 3040 1250 {}
N 3040 1250 3080 1250 {}
N 3040 1175 2980 1175 {}
N 3120 1130 3120 1220 {}
N 3120 1175 3400 1175 {}
N 3120 1250 3120 1280 {}
N 3720 1100 3720 1070 {}
N 4040 1100 4040 1070 {}
N 4360 1100 4360 1070 {}
N 3720 1400 3720 1430 {}
N 4040 1400 4040 1430 {}
N 4360 1400 4360 1430 {}
N 3720 1600 3720 1630 {}
N 4040 1600 4040 1630 {}
N 4360 1600 4360 1630 {}
C {ipin.sym} -200 -320 0 0 {name=p0 lab=iref}
C {ipin.sym} -200 -290 0 0 {name=p1 lab=en}
C {opin.sym} -200 -260 0 1 {name=p2 lab=vcm}
C {opin.sym} -200 -230 0 1 {name=p3 lab=vd2}
C {opin.sym} -200 -200 0 1 {name=p4 lab=vtn}
C {opin.sym} -200 -170 0 1 {name=p5 lab=vbp}
C {opin.sym} -200 -140 0 1 {name=p6 lab=vbpc}
C {opin.sym} -200 -110 0 1 {name=p7 lab=vbf}
C {iopin.sym} -200 -80 0 1 {name=p8 lab=vdd}
C {iopin.sym} -200 -50 0 1 {name=p9 lab=vss}
C {opin.sym} -200 -20 0 1 {name=p10 lab=vtr}
C {opin.sym} -200 10 0 1 {name=p11 lab=enb}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 150 0 0 {name=MSWI l=0.5u w=2u ng=1 m="1 as=1.2p ad=1.2p ps=5.2u pd=5.2u" model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 1 {name=MREF l=4u w=8.58u ng=1 m="1 as=5.148p ad=5.148p ps=18.36u pd=18.36u" model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 300 0 0 {name=MNP l=4u w=7.12u ng=1 m="1 as=4.272p ad=4.272p ps=15.44u pd=15.44u" model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=MPM l=4u w=4u ng=1 m="1 as=2.4p ad=2.4p ps=9.2u pd=9.2u" model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MPCM l=4u w=5u ng=1 m="1 as=3p ad=3p ps=11.2u pd=11.2u" model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 300 0 0 {name=M2R l=20u w=1.2u ng=1 m="1 as=0.72p ad=0.72p ps=3.6u pd=3.6u" model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1020 600 0 0 {name=RTR w=0.5e-6 l=260e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 150 0 0 {name=MPX l=2u w=4u ng=1 m="1 as=2.4p ad=2.4p ps=9.2u pd=9.2u" model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 450 0 0 {name=MNX l=4u w=1.83u ng=1 m="1 as=1.098p ad=1.098p ps=4.86u pd=4.86u" model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 0 0 0 {name=MPFS l=4u w=4u ng=1 m="1 as=2.4p ad=2.4p ps=9.2u pd=9.2u" model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 300 0 0 {name=MPF1 l=2u w=4u ng=1 m="1 as=2.4p ad=2.4p ps=9.2u pd=9.2u" model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 300 0 0 {name=MPF2 l=2u w=4u ng=1 m="1 as=2.4p ad=2.4p ps=9.2u pd=9.2u" model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 300 0 0 {name=MPF3 l=2u w=4u ng=1 m="1 as=2.4p ad=2.4p ps=9.2u pd=9.2u" model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2660 300 0 0 {name=MPF4 l=2u w=4u ng=1 m="1 as=2.4p ad=2.4p ps=9.2u pd=9.2u" model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 450 0 0 {name=MOFFVCMG l=0.5u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 0 0 1 {name=MCL l=4u w=0.8u ng=1 m="1 as=0.48p ad=0.48p ps=2.8u pd=2.8u" model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 300 0 1 {name=MCA l=1u w=2u ng=1 m="1 as=1.2p ad=1.2p ps=5.2u pd=5.2u" model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3860 300 0 0 {name=MCB l=1u w=2u ng=1 m="1 as=1.2p ad=1.2p ps=5.2u pd=5.2u" model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3760 450 0 0 {name=MCT l=4u w=2u ng=1 m="1 as=1.2p ad=1.2p ps=5.2u pd=5.2u" model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4160 450 0 0 {name=MOFFVCMC
l=0.5u
w=0.5u
ng=1
m="1 as=0.3p ad=0.3p ps=2.2u pd=2.2u"
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3280 150 0 1 {name=MKICK l=4u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3380 0 0 1 {name=MOFFKICK l=0.4u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 150 0 0 {name=M2V l=20u w=1.2u ng=1 m="1 as=0.72p ad=0.72p ps=3.6u pd=3.6u" model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 300 0 0 {name=MVT l=4u w=7.12u ng=1 m="1 as=4.272p ad=4.272p ps=15.44u pd=15.44u" model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1100 0 1 {name=MPD0 l=4u w=2u ng=1 m="1 as=1.2p ad=1.2p ps=5.2u pd=5.2u" model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 1100 0 0 {name=MPE0 l=4u w=2u ng=1 m="1 as=1.2p ad=1.2p ps=5.2u pd=5.2u" model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1400 0 1 {name=M0 l=20u w=1.2u ng=1 m="1 as=0.72p ad=0.72p ps=3.6u pd=3.6u" model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 1250 0 1 {name=MOFFVP0 l=0.4u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 1100 0 0 {name=M4R l=4u w=1.88u ng=1 m="1 as=1.128p ad=1.128p ps=4.96u pd=4.96u" model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 1250 0 0 {name=M3R l=2u w=8u ng=1 m="1 as=4.8p ad=4.8p ps=17.2u pd=17.2u" model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1100 1400 0 0 {name=RC w=0.5e-6 l=45e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 1550 0 1 {name=MNBC l=4u w=7.32u ng=1 m="1 as=4.392p ad=4.392p ps=15.84u pd=15.84u" model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1700 0 0 {name=MNB l=4u w=7.32u ng=1 m="1 as=4.392p ad=4.392p ps=15.84u pd=15.84u" model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1100 0 0 {name=MOFFVBPA
l=0.5u
w=0.5u
ng=1
m="1 as=0.3p ad=0.3p ps=2.2u pd=2.2u"
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 1550 0 0 {name=MPCAS l=4u w=0.5u ng=1 m="1 as=0.3p ad=0.3p ps=2.2u pd=2.2u" model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 1700 0 0 {name=MNCAS1 l=4u w=0.88u ng=1 m="1 as=0.528p ad=0.528p ps=2.96u pd=2.96u" model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 1850 0 0 {name=MNCAS2 l=4u w=0.88u ng=1 m="1 as=0.528p ad=0.528p ps=2.96u pd=2.96u" model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 1850 0 0 {name=MOFFVCAS l=0.5u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1100 0 0 {name=M4T l=4u w=1.88u ng=1 m="1 as=1.128p ad=1.128p ps=4.96u pd=4.96u" model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1250 0 0 {name=M3T l=2u w=8u ng=1 m="1 as=4.8p ad=4.8p ps=17.2u pd=17.2u" model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1400 0 0 {name=MTN l=2u w=4u ng=1 m="1 as=2.4p ad=2.4p ps=9.2u pd=9.2u" model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2720 1100 0 0 {name=MOFFVTNA
l=0.5u
w=0.5u
ng=1
m="1 as=0.3p ad=0.3p ps=2.2u pd=2.2u"
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 1100 0 0 {name=MINP l=1u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 1250 0 0 {name=MINN l=1u w=0.5u ng=1 m="1 as=0.3p ad=0.3p ps=2.2u pd=2.2u" model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 1100 0 0 {name=MOFFVPM l=0.4u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4020 1100 0 0 {name=MOFFVBP l=0.4u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4340 1100 0 0 {name=MOFFVBPC l=0.4u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 1400 0 0 {name=MOFFVBF l=0.5u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4020 1400 0 0 {name=MOFFVTN l=0.5u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4340 1400 0 0 {name=MOFFVCM l=0.5u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 1600 0 0 {name=MOFFVCMR l=0.5u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4020 1600 0 0 {name=MOFFVD2 l=0.5u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4340 1600 0 0 {name=MOFFVTR l=0.5u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 120 1 0 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} 240 150 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 280 150 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 330 3 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 225 0 1 {name=l5 sig_type=std_logic lab=vbf}
C {lab_pin.sym} 520 330 3 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -30 1 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 75 0 0 {name=l8 sig_type=std_logic lab=vpm}
C {lab_pin.sym} 1020 -30 1 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 300 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1020 450 0 0 {name=w11 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 1020 630 3 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1200 90 0 0 {name=w13 sig_type=std_logic lab=vcmr}
C {lab_pin.sym} 1340 450 0 0 {name=l14 sig_type=std_logic lab=vbf}
C {lab_pin.sym} 1380 480 3 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 -30 1 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1520 390 0 0 {name=w17 sig_type=std_logic lab=vcmg}
C {lab_pin.sym} 1720 330 3 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 330 3 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2360 330 3 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2680 330 3 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2760 225 0 1 {name=l22 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2980 450 0 0 {name=l23 sig_type=std_logic lab=enb}
C {lab_pin.sym} 3020 480 3 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3680 -30 1 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3720 300 0 1 {name=l26 sig_type=std_logic lab=vcmr}
C {lab_pin.sym} 3840 300 0 0 {name=l27 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 3680 300 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3880 300 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3880 270 1 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 3980 375 0 0 {name=w31 sig_type=std_logic lab=vcmc}
C {lab_pin.sym} 3740 450 0 0 {name=l32 sig_type=std_logic lab=vbf}
C {lab_pin.sym} 3780 480 3 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4140 450 0 0 {name=l34 sig_type=std_logic lab=enb}
C {lab_pin.sym} 4180 480 3 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_wire.sym} 3560 150 0 0 {name=w36 sig_type=std_logic lab=kick}
C {lab_pin.sym} 3400 0 0 1 {name=l37 sig_type=std_logic lab=en}
C {lab_pin.sym} 3360 -30 1 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3260 120 1 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3260 180 3 0 {name=l40 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 4620 120 1 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4580 150 0 0 {name=l42 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 4620 150 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4540 225 0 0 {name=l44 sig_type=std_logic lab=vtr}
C {lab_pin.sym} 4580 300 0 0 {name=l45 sig_type=std_logic lab=vbf}
C {lab_pin.sym} 4620 330 3 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 1070 1 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 520 1175 0 0 {name=w48 sig_type=std_logic lab=vp0}
C {lab_pin.sym} 520 1400 0 1 {name=l49 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 480 1400 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 1430 3 0 {name=l51 sig_type=std_logic lab=vd2}
C {lab_pin.sym} 320 1220 1 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 1250 0 1 {name=l53 sig_type=std_logic lab=en}
C {lab_pin.sym} 680 1070 1 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 1070 1 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 1325 0 0 {name=l56 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1060 1250 0 0 {name=l57 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1100 1250 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 1475 0 1 {name=l59 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1100 1550 0 0 {name=l60 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1100 1625 0 0 {name=w61 sig_type=std_logic lab=vnb}
C {lab_pin.sym} 1060 1700 0 0 {name=l62 sig_type=std_logic lab=vbf}
C {lab_pin.sym} 1100 1730 3 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1070 1 0 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 1100 0 0 {name=l65 sig_type=std_logic lab=en}
C {lab_wire.sym} 1260 1175 0 0 {name=w66 sig_type=std_logic lab=vbpa}
C {lab_pin.sym} 1500 1520 1 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 1550 0 0 {name=l68 sig_type=std_logic lab=vpm}
C {lab_wire.sym} 1320 1625 0 0 {name=w69 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1500 1700 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1480 1775 0 0 {name=w71 sig_type=std_logic lab=vcasm}
C {lab_pin.sym} 1500 1880 3 0 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 1850 0 0 {name=l73 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1880 1880 3 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 1070 1 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 1100 0 0 {name=l76 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2380 1250 0 0 {name=l77 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2420 1250 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2340 1325 0 0 {name=l79 sig_type=std_logic lab=vtn}
C {lab_pin.sym} 2420 1430 3 0 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 1070 1 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2700 1100 0 0 {name=l82 sig_type=std_logic lab=en}
C {lab_wire.sym} 2580 1175 0 0 {name=w83 sig_type=std_logic lab=vtna}
C {lab_pin.sym} 3120 1070 1 0 {name=l84 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 1175 0 0 {name=l85 sig_type=std_logic lab=en}
C {lab_pin.sym} 3400 1175 0 1 {name=l86 sig_type=std_logic lab=enb}
C {lab_pin.sym} 3120 1280 3 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3720 1070 1 0 {name=l88 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3680 1100 0 0 {name=l89 sig_type=std_logic lab=en}
C {lab_pin.sym} 3720 1130 3 0 {name=l90 sig_type=std_logic lab=vpm}
C {lab_pin.sym} 4040 1070 1 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4000 1100 0 0 {name=l92 sig_type=std_logic lab=en}
C {lab_pin.sym} 4040 1130 3 0 {name=l93 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 4360 1070 1 0 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4320 1100 0 0 {name=l95 sig_type=std_logic lab=en}
C {lab_pin.sym} 4360 1130 3 0 {name=l96 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 3720 1370 1 0 {name=l97 sig_type=std_logic lab=vbf}
C {lab_pin.sym} 3680 1400 0 0 {name=l98 sig_type=std_logic lab=enb}
C {lab_pin.sym} 3720 1430 3 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4040 1370 1 0 {name=l100 sig_type=std_logic lab=vtn}
C {lab_pin.sym} 4000 1400 0 0 {name=l101 sig_type=std_logic lab=enb}
C {lab_pin.sym} 4040 1430 3 0 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4360 1370 1 0 {name=l103 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 4320 1400 0 0 {name=l104 sig_type=std_logic lab=enb}
C {lab_pin.sym} 4360 1430 3 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3720 1570 1 0 {name=l106 sig_type=std_logic lab=vcmr}
C {lab_pin.sym} 3680 1600 0 0 {name=l107 sig_type=std_logic lab=enb}
C {lab_pin.sym} 3720 1630 3 0 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4040 1570 1 0 {name=l109 sig_type=std_logic lab=vd2}
C {lab_pin.sym} 4000 1600 0 0 {name=l110 sig_type=std_logic lab=enb}
C {lab_pin.sym} 4040 1630 3 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4360 1570 1 0 {name=l112 sig_type=std_logic lab=vtr}
C {lab_pin.sym} 4320 1600 0 0 {name=l113 sig_type=std_logic lab=enb}
C {lab_pin.sym} 4360 1630 3 0 {name=l114 sig_type=std_logic lab=vss}
