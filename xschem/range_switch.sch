v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {}
V {}
S {}
E {}
T {Range switch} -700 -460 0 0 0.6 0.6 {}
T {range inverter} -340 -200 0 0 0.4 0.4 {}
T {rangeb is the NAND of range and en. With en low, MPU holds rangeb high and MEN opens
the only path to vss, so a range pin left between the rails draws no current in power-down.} -340 -150 0 0 0.25 0.25 {}
T {2/0.45} -260 60 0 0 0.2 0.2 {}
T {2/0.45, rangeb high while en is low} 0 60 0 0 0.2 0.2 {}
T {1/0.45} -130 200 0 0 0.2 0.2 {}
T {1/0.45, no path to vss in power-down} -130 340 0 0 0.2 0.2 {}
T {series gates} 400 120 0 0 0.4 0.4 {}
T {Closed while range is low (10 kHz range), when the section adds 7.8 pF to the node pair.} 400 170 0 0 0.25 0.25 {}
T {4/0.45, carries the low end of the swing} 440 350 0 0 0.2 0.2 {}
T {0.28 uA peak} 426 350 0 1 0.2 0.2 {layer=4}
T {16/0.45 in two fingers, 5 kohm alone at ss_cold} 840 350 0 0 0.2 0.2 {}
T {0.28 uA peak} 826 350 0 1 0.2 0.2 {layer=4}
T {4/0.45, carries the low end of the swing} 1740 350 0 0 0.2 0.2 {}
T {0.28 uA peak} 1726 350 0 1 0.2 0.2 {layer=4}
T {16/0.45 in two fingers, 5 kohm alone at ss_cold} 2140 350 0 0 0.2 0.2 {}
T {0.28 uA peak} 2126 350 0 1 0.2 0.2 {layer=4}
T {switched capacitor} 1080 620 0 0 0.4 0.4 {}
T {two 50.92 um squares in antiparallel, 7.8 pF,
so that the bottom plates balance} 1080 670 0 0 0.2 0.2 {}
T {tie, 1/0.45, plates at vcm within 1 us} 460 570 0 0 0.2 0.2 {}
T {off} 446 570 0 1 0.2 0.2 {layer=4}
T {tie, 1/0.45, plates at vcm within 1 us} 1860 700 0 0 0.2 0.2 {}
T {off} 1846 700 0 1 0.2 0.2 {layer=4}
T {The ties are closed while range is high (20 kHz range). They are PMOS, which conduct at any level of vcm,
where an NMOS tie with its gate at vdd nears its threshold if vcm is high at the slow corners.} -700 860 0 0 0.25 0.25 {}
T {MPP and MPN are 16 um wide where the first netlist had 10 um. At 10 um the PMOS half alone read 5.7 kohm
at vcm - 0.3 V at ss_cold (vcm 1.76 V from bias_core), against the 5 kohm budget of the series gate.} -700 930 0 0 0.25 0.25 {}
T {Branch currents (green) are at tt with 0.58 V differential at 10 kHz across the section, which the gates carry
as capacitor current. With range at a rail the inverter and the ties carry only leakage and switching charge.} -700 1000 0 0 0.25 0.25 {}
N -280 0 -280 -30 {}
N -20 0 -20 -30 {}
N -280 -30 -20 -30 {}
N -280 30 -150 30 {}
N -150 30 -20 30 {}
N -20 30 300 30 {}
N 300 30 1600 30 {}
N -150 30 -150 110 {}
N -150 170 -150 250 {}
N 300 30 300 300 {}
N 300 300 300 500 {}
N 300 500 300 760 {}
N 300 760 2260 760 {}
N 2260 760 2260 640 {}
N 400 300 300 300 {}
N 360 500 300 500 {}
N 440 270 630 270 {}
N 630 270 820 270 {}
N 630 270 630 220 {}
N 440 330 630 330 {}
N 630 330 820 330 {}
N 630 330 630 420 {}
N 400 420 630 420 {}
N 630 420 1150 420 {}
N 1150 420 1250 420 {}
N 400 420 400 470 {}
N 1150 420 1150 460 {}
N 1250 420 1250 460 {}
N 1150 520 1150 560 {}
N 1250 520 1250 560 {}
N 1150 560 1250 560 {}
N 1250 560 1930 560 {}
N 1930 560 2220 560 {}
N 2220 560 2220 610 {}
N 1600 30 1600 300 {}
N 1600 300 1700 300 {}
N 1740 270 1930 270 {}
N 1930 270 2120 270 {}
N 1930 270 1930 220 {}
N 1740 330 1930 330 {}
N 1930 330 2120 330 {}
N 1930 330 1930 560 {}
C {iopin.sym} -700 -360 0 1 {name=p0 lab=p}
C {iopin.sym} -700 -330 0 1 {name=p1 lab=n}
C {ipin.sym} -700 -300 0 0 {name=p2 lab=range}
C {ipin.sym} -700 -270 0 0 {name=p3 lab=vcm}
C {ipin.sym} -700 -240 0 0 {name=p4 lab=en}
C {iopin.sym} -700 -210 0 1 {name=p5 lab=vdd}
C {iopin.sym} -700 -180 0 1 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 0 0 0 {name=MIP l=0.45u w=2u ng=1 m="1 as=1.2p ad=1.2p ps=5.2u pd=5.2u" model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -40 0 0 0 {name=MPU l=0.45u w=2u ng=1 m="1 as=1.2p ad=1.2p ps=5.2u pd=5.2u" model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -170 140 0 0 {name=MIN l=0.45u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -170 280 0 0 {name=MEN l=0.45u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 300 0 0 {name=MNP l=0.45u w=4u ng=1 m="1 as=2.4p ad=2.4p ps=9.2u pd=9.2u" model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 300 0 0 {name=MPP l=0.45u w=16u ng=2 m="1 as=4.8p ad=4.8p ps=18.4u pd=18.4u" model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1150 490 0 0 {name=CA
model=cap_cmim
w=50.92e-6
l=50.92e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1250 490 2 0 {name=CB
model=cap_cmim
w=50.92e-6
l=50.92e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 300 0 0 {name=MNN l=0.45u w=4u ng=1 m="1 as=2.4p ad=2.4p ps=9.2u pd=9.2u" model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 300 0 0 {name=MPN l=0.45u w=16u ng=2 m="1 as=4.8p ad=4.8p ps=18.4u pd=18.4u" model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 500 0 0 {name=MTP l=0.45u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 640 0 1 {name=MTN l=0.45u w=1u ng=1 m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -30 1 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -320 0 0 0 {name=l2 sig_type=std_logic lab=range}
C {lab_pin.sym} -60 0 0 0 {name=l3 sig_type=std_logic lab=en}
C {lab_pin.sym} -190 140 0 0 {name=l4 sig_type=std_logic lab=range}
C {lab_pin.sym} -150 140 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} -190 280 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} -150 280 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -150 310 3 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_wire.sym} 160 30 0 0 {name=w9 sig_type=std_logic lab=rangeb}
C {lab_wire.sym} -150 210 0 0 {name=w10 sig_type=std_logic lab=foot}
C {lab_pin.sym} 440 300 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 300 0 0 {name=l12 sig_type=std_logic lab=range}
C {lab_pin.sym} 820 300 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 630 220 1 0 {name=l14 sig_type=std_logic lab=p}
C {lab_wire.sym} 900 420 0 0 {name=w15 sig_type=std_logic lab=platep}
C {lab_pin.sym} 400 500 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 530 3 0 {name=l17 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1740 300 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 300 0 0 {name=l19 sig_type=std_logic lab=range}
C {lab_pin.sym} 2120 300 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1930 220 1 0 {name=l21 sig_type=std_logic lab=n}
C {lab_wire.sym} 1500 560 0 0 {name=w22 sig_type=std_logic lab=platen}
C {lab_pin.sym} 2220 640 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 670 3 0 {name=l24 sig_type=std_logic lab=vcm}
