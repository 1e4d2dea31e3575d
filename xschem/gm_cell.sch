v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gm_cell triode transconductor} 0 -260 0 0 0.5 0.5 {}
C {iopin.sym} -300 -120 0 0 {name=p1 lab=inp}
C {iopin.sym} -300 -80 0 0 {name=p2 lab=inn}
C {iopin.sym} -300 -40 0 0 {name=p3 lab=outp}
C {iopin.sym} -300 0 0 0 {name=p4 lab=outn}
C {iopin.sym} -300 40 0 0 {name=p5 lab=vd2}
C {iopin.sym} -300 80 0 0 {name=p6 lab=vtn}
C {iopin.sym} -300 120 0 0 {name=p7 lab=vbp}
C {iopin.sym} -300 160 0 0 {name=p8 lab=vbpc}
C {iopin.sym} -300 200 0 0 {name=p9 lab=vbf}
C {iopin.sym} -300 240 0 0 {name=p10 lab=vcm}
C {iopin.sym} -300 280 0 0 {name=p11 lab=vdd}
C {iopin.sym} -300 320 0 0 {name=p12 lab=vss}
C {iopin.sym} -300 360 0 0 {name=p13 lab=cmfb_out}
C {iopin.sym} -300 400 0 0 {name=p14 lab=cmfb_in}
C {iopin.sym} -300 440 0 0 {name=p15 lab=boost_a_out}
C {iopin.sym} -300 480 0 0 {name=p16 lab=boost_a_in}
C {iopin.sym} -300 520 0 0 {name=p17 lab=boost_b_out}
C {iopin.sym} -300 560 0 0 {name=p18 lab=boost_b_in}
C {iopin.sym} -300 600 0 0 {name=p19 lab=vtr}
T {Loop-break pin pairs. The parent joins each pair by wire; benches open them to measure the loop gain.} -300 620 0 0 0.25 0.25 {}
T {ports} -330 -170 0 0 0.3 0.3 {}
T {signal path} 0 -120 0 0 0.3 0.3 {}
T {boosters} 1040 -120 0 0 0.3 0.3 {}
T {common-mode sense} 2080 -120 0 0 0.3 0.3 {}
T {error amplifier} 3120 -120 0 0 0.3 0.3 {}
T {common-mode compensation} 4680 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 0 0 0 {name=M4A
l=8u
w=4u
ng=1
m="1 as=2.4p ad=2.4p ps=9.2u pd=9.2u"
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 30 0 1 {name=l_M4A_D sig_type=std_logic lab=c4a}
C {lab_pin.sym} 80 0 0 0 {name=l_M4A_G sig_type=std_logic lab=cmfb_in}
C {lab_pin.sym} 120 -30 0 1 {name=l_M4A_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 0 0 1 {name=l_M4A_B sig_type=std_logic lab=vdd}
T {load: 32 um2 for flicker, CMFB driven} 140 48 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 240 0 0 {name=M3A
l=2u
w=8u
ng=1
m="1 as=4.8p ad=4.8p ps=17.2u pd=17.2u"
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 270 0 1 {name=l_M3A_D sig_type=std_logic lab=outn}
C {lab_pin.sym} 80 240 0 0 {name=l_M3A_G sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 120 210 0 1 {name=l_M3A_S sig_type=std_logic lab=c4a}
C {lab_pin.sym} 120 240 0 1 {name=l_M3A_B sig_type=std_logic lab=c4a}
T {cascode: wide, own well, 0.5 V on M4} 140 288 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 480 0 0 {name=M1A
l=2u
w=4u
ng=1
m="1 as=2.4p ad=2.4p ps=9.2u pd=9.2u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 450 0 1 {name=l_M1A_D sig_type=std_logic lab=outn}
C {lab_pin.sym} 80 480 0 0 {name=l_M1A_G sig_type=std_logic lab=boost_a_in}
C {lab_pin.sym} 120 510 0 1 {name=l_M1A_S sig_type=std_logic lab=vd2a}
C {lab_pin.sym} 120 480 0 1 {name=l_M1A_B sig_type=std_logic lab=vss}
T {regulated cascode: 8 um2 for matching} 140 528 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 720 0 0 {name=M2A
l=20u
w=1.2u
ng=1
m="1 as=0.72p ad=0.72p ps=3.6u pd=3.6u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 690 0 1 {name=l_M2A_D sig_type=std_logic lab=vd2a}
C {lab_pin.sym} 80 720 0 0 {name=l_M2A_G sig_type=std_logic lab=inp}
C {lab_pin.sym} 120 750 0 1 {name=l_M2A_S sig_type=std_logic lab=tail}
C {lab_pin.sym} 120 720 0 1 {name=l_M2A_B sig_type=std_logic lab=vss}
T {triode pair: W/L of M0, 24 um2 for matching} 140 768 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 960 0 0 {name=MG6A
l=2u
w=4u
ng=1
m="1 as=2.4p ad=2.4p ps=9.2u pd=9.2u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 930 0 1 {name=l_MG6A_D sig_type=std_logic lab=tail}
C {lab_pin.sym} 80 960 0 0 {name=l_MG6A_G sig_type=std_logic lab=vtn}
C {lab_pin.sym} 120 990 0 1 {name=l_MG6A_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 960 0 1 {name=l_MG6A_B sig_type=std_logic lab=vss}
T {tail: vtn unit, ID2} 140 1008 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 0 0 0 {name=M4B
l=8u
w=4u
ng=1
m="1 as=2.4p ad=2.4p ps=9.2u pd=9.2u"
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 30 0 1 {name=l_M4B_D sig_type=std_logic lab=c4b}
C {lab_pin.sym} 600 0 0 0 {name=l_M4B_G sig_type=std_logic lab=cmfb_in}
C {lab_pin.sym} 640 -30 0 1 {name=l_M4B_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 0 0 1 {name=l_M4B_B sig_type=std_logic lab=vdd}
T {load: 32 um2 for flicker, CMFB driven} 660 48 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 240 0 0 {name=M3B
l=2u
w=8u
ng=1
m="1 as=4.8p ad=4.8p ps=17.2u pd=17.2u"
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 270 0 1 {name=l_M3B_D sig_type=std_logic lab=outp}
C {lab_pin.sym} 600 240 0 0 {name=l_M3B_G sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 640 210 0 1 {name=l_M3B_S sig_type=std_logic lab=c4b}
C {lab_pin.sym} 640 240 0 1 {name=l_M3B_B sig_type=std_logic lab=c4b}
T {cascode: wide, own well, 0.5 V on M4} 660 288 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 480 0 0 {name=M1B
l=2u
w=4u
ng=1
m="1 as=2.4p ad=2.4p ps=9.2u pd=9.2u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 450 0 1 {name=l_M1B_D sig_type=std_logic lab=outp}
C {lab_pin.sym} 600 480 0 0 {name=l_M1B_G sig_type=std_logic lab=boost_b_in}
C {lab_pin.sym} 640 510 0 1 {name=l_M1B_S sig_type=std_logic lab=vd2b}
C {lab_pin.sym} 640 480 0 1 {name=l_M1B_B sig_type=std_logic lab=vss}
T {regulated cascode: 8 um2 for matching} 660 528 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 720 0 0 {name=M2B
l=20u
w=1.2u
ng=1
m="1 as=0.72p ad=0.72p ps=3.6u pd=3.6u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 690 0 1 {name=l_M2B_D sig_type=std_logic lab=vd2b}
C {lab_pin.sym} 600 720 0 0 {name=l_M2B_G sig_type=std_logic lab=inn}
C {lab_pin.sym} 640 750 0 1 {name=l_M2B_S sig_type=std_logic lab=tail}
C {lab_pin.sym} 640 720 0 1 {name=l_M2B_B sig_type=std_logic lab=vss}
T {triode pair: W/L of M0, 24 um2 for matching} 660 768 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 960 0 0 {name=MG6B
l=2u
w=4u
ng=1
m="1 as=2.4p ad=2.4p ps=9.2u pd=9.2u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 930 0 1 {name=l_MG6B_D sig_type=std_logic lab=tail}
C {lab_pin.sym} 600 960 0 0 {name=l_MG6B_G sig_type=std_logic lab=vtn}
C {lab_pin.sym} 640 990 0 1 {name=l_MG6B_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 960 0 1 {name=l_MG6B_B sig_type=std_logic lab=vss}
T {tail: vtn unit, ID2} 660 1008 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 0 0 0 {name=MBTA
l=8u
w=2u
ng=1
m="1 as=1.2p ad=1.2p ps=5.2u pd=5.2u"
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1160 30 0 1 {name=l_MBTA_D sig_type=std_logic lab=bta}
C {lab_pin.sym} 1120 0 0 0 {name=l_MBTA_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1160 -30 0 1 {name=l_MBTA_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 0 0 1 {name=l_MBTA_B sig_type=std_logic lab=vdd}
T {tail: about ID2/2, 4x for booster noise} 1180 48 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 240 0 0 {name=MBOA
l=8u
w=8u
ng=1
m="1 as=4.8p ad=4.8p ps=17.2u pd=17.2u"
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1160 270 0 1 {name=l_MBOA_D sig_type=std_logic lab=boost_a_out}
C {lab_pin.sym} 1120 240 0 0 {name=l_MBOA_G sig_type=std_logic lab=vd2a}
C {lab_pin.sym} 1160 210 0 1 {name=l_MBOA_S sig_type=std_logic lab=bta}
C {lab_pin.sym} 1160 240 0 1 {name=l_MBOA_B sig_type=std_logic lab=vdd}
T {input: 64 um2 for flicker and offset} 1180 288 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 480 0 0 {name=MBRA
l=8u
w=8u
ng=1
m="1 as=4.8p ad=4.8p ps=17.2u pd=17.2u"
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1160 510 0 1 {name=l_MBRA_D sig_type=std_logic lab=bma}
C {lab_pin.sym} 1120 480 0 0 {name=l_MBRA_G sig_type=std_logic lab=vdl}
C {lab_pin.sym} 1160 450 0 1 {name=l_MBRA_S sig_type=std_logic lab=bta}
C {lab_pin.sym} 1160 480 0 1 {name=l_MBRA_B sig_type=std_logic lab=vdd}
T {input: matches MBOA} 1180 528 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 720 0 0 {name=MBNA
l=32u
w=1u
ng=1
m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 690 0 1 {name=l_MBNA_D sig_type=std_logic lab=bma}
C {lab_pin.sym} 1120 720 0 0 {name=l_MBNA_G sig_type=std_logic lab=bma}
C {lab_pin.sym} 1160 750 0 1 {name=l_MBNA_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 720 0 1 {name=l_MBNA_B sig_type=std_logic lab=vss}
T {mirror diode: 1/32, low gm for noise} 1180 768 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 960 0 0 {name=MBMA
l=32u
w=1u
ng=1
m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 930 0 1 {name=l_MBMA_D sig_type=std_logic lab=boost_a_out}
C {lab_pin.sym} 1120 960 0 0 {name=l_MBMA_G sig_type=std_logic lab=bma}
C {lab_pin.sym} 1160 990 0 1 {name=l_MBMA_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 960 0 1 {name=l_MBMA_B sig_type=std_logic lab=vss}
T {mirror output} 1180 1008 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 0 0 0 {name=MBTB
l=8u
w=2u
ng=1
m="1 as=1.2p ad=1.2p ps=5.2u pd=5.2u"
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1680 30 0 1 {name=l_MBTB_D sig_type=std_logic lab=btb}
C {lab_pin.sym} 1640 0 0 0 {name=l_MBTB_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1680 -30 0 1 {name=l_MBTB_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 0 0 1 {name=l_MBTB_B sig_type=std_logic lab=vdd}
T {tail: about ID2/2, 4x for booster noise} 1700 48 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 240 0 0 {name=MBOB
l=8u
w=8u
ng=1
m="1 as=4.8p ad=4.8p ps=17.2u pd=17.2u"
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1680 270 0 1 {name=l_MBOB_D sig_type=std_logic lab=boost_b_out}
C {lab_pin.sym} 1640 240 0 0 {name=l_MBOB_G sig_type=std_logic lab=vd2b}
C {lab_pin.sym} 1680 210 0 1 {name=l_MBOB_S sig_type=std_logic lab=btb}
C {lab_pin.sym} 1680 240 0 1 {name=l_MBOB_B sig_type=std_logic lab=vdd}
T {input: 64 um2 for flicker and offset} 1700 288 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 480 0 0 {name=MBRB
l=8u
w=8u
ng=1
m="1 as=4.8p ad=4.8p ps=17.2u pd=17.2u"
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1680 510 0 1 {name=l_MBRB_D sig_type=std_logic lab=bmb}
C {lab_pin.sym} 1640 480 0 0 {name=l_MBRB_G sig_type=std_logic lab=vdl}
C {lab_pin.sym} 1680 450 0 1 {name=l_MBRB_S sig_type=std_logic lab=btb}
C {lab_pin.sym} 1680 480 0 1 {name=l_MBRB_B sig_type=std_logic lab=vdd}
T {input: matches MBOB} 1700 528 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 720 0 0 {name=MBNB
l=32u
w=1u
ng=1
m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1680 690 0 1 {name=l_MBNB_D sig_type=std_logic lab=bmb}
C {lab_pin.sym} 1640 720 0 0 {name=l_MBNB_G sig_type=std_logic lab=bmb}
C {lab_pin.sym} 1680 750 0 1 {name=l_MBNB_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 720 0 1 {name=l_MBNB_B sig_type=std_logic lab=vss}
T {mirror diode: 1/32, low gm for noise} 1700 768 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 960 0 0 {name=MBMB
l=32u
w=1u
ng=1
m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1680 930 0 1 {name=l_MBMB_D sig_type=std_logic lab=boost_b_out}
C {lab_pin.sym} 1640 960 0 0 {name=l_MBMB_G sig_type=std_logic lab=bmb}
C {lab_pin.sym} 1680 990 0 1 {name=l_MBMB_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 960 0 1 {name=l_MBMB_B sig_type=std_logic lab=vss}
T {mirror output} 1700 1008 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1140 1200 0 0 {name=CBA
model=cap_cmim
w=32.66e-6
l=32.66e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1140 1170 0 0 {name=l_CBA_P sig_type=std_logic lab=boost_a_out}
C {lab_pin.sym} 1140 1230 0 0 {name=l_CBA_M sig_type=std_logic lab=vss}
T {booster compensation, 1.6 pF} 1180 1248 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1660 1200 0 0 {name=CBB
model=cap_cmim
w=32.66e-6
l=32.66e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1660 1170 0 0 {name=l_CBB_P sig_type=std_logic lab=boost_b_out}
C {lab_pin.sym} 1660 1230 0 0 {name=l_CBB_M sig_type=std_logic lab=vss}
T {booster compensation, 1.6 pF} 1700 1248 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 0 0 0 {name=MFP
l=2u
w=2u
ng=1
m="1 as=1.2p ad=1.2p ps=5.2u pd=5.2u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2200 -30 0 1 {name=l_MFP_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2160 0 0 0 {name=l_MFP_G sig_type=std_logic lab=outp}
C {lab_pin.sym} 2200 30 0 1 {name=l_MFP_S sig_type=std_logic lab=fp}
C {lab_pin.sym} 2200 0 0 1 {name=l_MFP_B sig_type=std_logic lab=vss}
T {follower: output near 0.95 V} 2220 48 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 240 0 0 {name=MFN
l=2u
w=2u
ng=1
m="1 as=1.2p ad=1.2p ps=5.2u pd=5.2u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2200 210 0 1 {name=l_MFN_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2160 240 0 0 {name=l_MFN_G sig_type=std_logic lab=outn}
C {lab_pin.sym} 2200 270 0 1 {name=l_MFN_S sig_type=std_logic lab=fn}
C {lab_pin.sym} 2200 240 0 1 {name=l_MFN_B sig_type=std_logic lab=vss}
T {follower: output near 0.95 V} 2220 288 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 480 0 0 {name=MFR
l=2u
w=2u
ng=1
m="1 as=1.2p ad=1.2p ps=5.2u pd=5.2u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2200 450 0 1 {name=l_MFR_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2160 480 0 0 {name=l_MFR_G sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2200 510 0 1 {name=l_MFR_S sig_type=std_logic lab=cmr}
C {lab_pin.sym} 2200 480 0 1 {name=l_MFR_B sig_type=std_logic lab=vss}
T {reference follower, matches MFP} 2220 528 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 720 0 0 {name=MFBP
l=4u
w=1u
ng=1
m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2200 690 0 1 {name=l_MFBP_D sig_type=std_logic lab=fp}
C {lab_pin.sym} 2160 720 0 0 {name=l_MFBP_G sig_type=std_logic lab=vbf}
C {lab_pin.sym} 2200 750 0 1 {name=l_MFBP_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2200 720 0 1 {name=l_MFBP_B sig_type=std_logic lab=vss}
T {vbf unit, IBF} 2220 768 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 960 0 0 {name=MFBN
l=4u
w=1u
ng=1
m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2200 930 0 1 {name=l_MFBN_D sig_type=std_logic lab=fn}
C {lab_pin.sym} 2160 960 0 0 {name=l_MFBN_G sig_type=std_logic lab=vbf}
C {lab_pin.sym} 2200 990 0 1 {name=l_MFBN_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2200 960 0 1 {name=l_MFBN_B sig_type=std_logic lab=vss}
T {vbf unit, IBF} 2220 1008 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 1200 0 0 {name=MFBR
l=4u
w=1u
ng=1
m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2200 1170 0 1 {name=l_MFBR_D sig_type=std_logic lab=cmr}
C {lab_pin.sym} 2160 1200 0 0 {name=l_MFBR_G sig_type=std_logic lab=vbf}
C {lab_pin.sym} 2200 1230 0 1 {name=l_MFBR_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2200 1200 0 1 {name=l_MFBR_B sig_type=std_logic lab=vss}
T {vbf unit, IBF} 2220 1248 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2700 0 0 0 {name=RP
w=0.5e-6
l=850e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2700 -30 0 0 {name=l_RP_P sig_type=std_logic lab=fp}
C {lab_pin.sym} 2700 30 0 0 {name=l_RP_M sig_type=std_logic lab=cms}
T {2.3 MOhm: sense lag of the divider under 1.5 us, current well below IBF} 2740 48 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2700 240 0 0 {name=RN
w=0.5e-6
l=850e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2700 210 0 0 {name=l_RN_P sig_type=std_logic lab=fn}
C {lab_pin.sym} 2700 270 0 0 {name=l_RN_M sig_type=std_logic lab=cms}
T {2.3 MOhm: sense lag of the divider under 1.5 us, current well below IBF} 2740 288 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 480 0 0 {name=CFP
model=cap_cmim
w=16e-6
l=16e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2700 450 0 0 {name=l_CFP_P sig_type=std_logic lab=fp}
C {lab_pin.sym} 2700 510 0 0 {name=l_CFP_M sig_type=std_logic lab=cms}
T {bypass: cancels divider pole} 2740 528 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 720 0 0 {name=CFN
model=cap_cmim
w=16e-6
l=16e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2700 690 0 0 {name=l_CFN_P sig_type=std_logic lab=fn}
C {lab_pin.sym} 2700 750 0 0 {name=l_CFN_M sig_type=std_logic lab=cms}
T {bypass: cancels divider pole} 2740 768 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3220 0 0 0 {name=MET
l=8u
w=2u
ng=1
m="1 as=1.2p ad=1.2p ps=5.2u pd=5.2u"
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3240 30 0 1 {name=l_MET_D sig_type=std_logic lab=eat}
C {lab_pin.sym} 3200 0 0 0 {name=l_MET_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3240 -30 0 1 {name=l_MET_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3240 0 0 1 {name=l_MET_B sig_type=std_logic lab=vdd}
T {tail: ID2/2, so that the mirror poles lie above the CM crossover} 3260 48 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3220 240 0 0 {name=MES
l=4u
w=8u
ng=1
m="1 as=4.8p ad=4.8p ps=17.2u pd=17.2u"
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3240 270 0 1 {name=l_MES_D sig_type=std_logic lab=eas}
C {lab_pin.sym} 3200 240 0 0 {name=l_MES_G sig_type=std_logic lab=cms}
C {lab_pin.sym} 3240 210 0 1 {name=l_MES_S sig_type=std_logic lab=eat}
C {lab_pin.sym} 3240 240 0 1 {name=l_MES_B sig_type=std_logic lab=vdd}
T {sense input: 32 um2 for offset} 3260 288 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3220 480 0 0 {name=MER
l=4u
w=8u
ng=1
m="1 as=4.8p ad=4.8p ps=17.2u pd=17.2u"
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3240 510 0 1 {name=l_MER_D sig_type=std_logic lab=ear}
C {lab_pin.sym} 3200 480 0 0 {name=l_MER_G sig_type=std_logic lab=cmr}
C {lab_pin.sym} 3240 450 0 1 {name=l_MER_S sig_type=std_logic lab=eat}
C {lab_pin.sym} 3240 480 0 1 {name=l_MER_B sig_type=std_logic lab=vdd}
T {reference input: matches MES} 3260 528 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3220 720 0 0 {name=MENS
l=2u
w=1u
ng=1
m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3240 690 0 1 {name=l_MENS_D sig_type=std_logic lab=eas}
C {lab_pin.sym} 3200 720 0 0 {name=l_MENS_G sig_type=std_logic lab=eas}
C {lab_pin.sym} 3240 750 0 1 {name=l_MENS_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 3240 720 0 1 {name=l_MENS_B sig_type=std_logic lab=vss}
T {mirror diode: L 2 for a fast pole at eas} 3260 768 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3220 960 0 0 {name=MENR
l=2u
w=1u
ng=1
m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3240 930 0 1 {name=l_MENR_D sig_type=std_logic lab=ear}
C {lab_pin.sym} 3200 960 0 0 {name=l_MENR_G sig_type=std_logic lab=ear}
C {lab_pin.sym} 3240 990 0 1 {name=l_MENR_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 3240 960 0 1 {name=l_MENR_B sig_type=std_logic lab=vss}
T {balance diode: matches MENS} 3260 1008 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3740 720 0 0 {name=MEM1
l=2u
w=0.875u
ng=1
m="1 as=0.525p ad=0.525p ps=2.95u pd=2.95u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3760 690 0 1 {name=l_MEM1_D sig_type=std_logic lab=cmfb_out}
C {lab_pin.sym} 3720 720 0 0 {name=l_MEM1_G sig_type=std_logic lab=eas}
C {lab_pin.sym} 3760 750 0 1 {name=l_MEM1_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 3760 720 0 1 {name=l_MEM1_B sig_type=std_logic lab=vss}
T {mirror 1.75:1, 1 of 2} 3780 768 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3740 960 0 0 {name=MEM2
l=2u
w=0.875u
ng=1
m="1 as=0.525p ad=0.525p ps=2.95u pd=2.95u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3760 930 0 1 {name=l_MEM2_D sig_type=std_logic lab=cmfb_out}
C {lab_pin.sym} 3720 960 0 0 {name=l_MEM2_G sig_type=std_logic lab=eas}
C {lab_pin.sym} 3760 990 0 1 {name=l_MEM2_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 3760 960 0 1 {name=l_MEM2_B sig_type=std_logic lab=vss}
T {mirror 1.75:1, 2 of 2} 3780 1008 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4260 0 0 0 {name=MEP
l=8u
w=1.75u
ng=1
m="1 as=1.05p ad=1.05p ps=4.7u pd=4.7u"
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4280 30 0 1 {name=l_MEP_D sig_type=std_logic lab=c4e}
C {lab_pin.sym} 4240 0 0 0 {name=l_MEP_G sig_type=std_logic lab=cmfb_out}
C {lab_pin.sym} 4280 -30 0 1 {name=l_MEP_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4280 0 0 1 {name=l_MEP_B sig_type=std_logic lab=vdd}
T {M4 diode: 0.44 ID2, 1.75/8 against M4's 4/8 for ID2} 4300 48 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4260 240 0 0 {name=MEPC
l=2u
w=3.5u
ng=1
m="1 as=2.1p ad=2.1p ps=8.2u pd=8.2u"
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4280 270 0 1 {name=l_MEPC_D sig_type=std_logic lab=cmfb_out}
C {lab_pin.sym} 4240 240 0 0 {name=l_MEPC_G sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 4280 210 0 1 {name=l_MEPC_S sig_type=std_logic lab=c4e}
C {lab_pin.sym} 4280 240 0 1 {name=l_MEPC_B sig_type=std_logic lab=c4e}
T {cascode: twice MEP's width, same VSD as M4} 4300 288 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4780 0 0 0 {name=CCP
model=cap_cmim
w=56.57e-6
l=56.57e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 4780 -30 0 0 {name=l_CCP_P sig_type=std_logic lab=outp}
C {lab_pin.sym} 4780 30 0 0 {name=l_CCP_M sig_type=std_logic lab=vss}
T {4.8 pF, sets CMFB phase margin with the larger M4} 4820 48 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4780 240 0 0 {name=CCN
model=cap_cmim
w=56.57e-6
l=56.57e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 4780 210 0 0 {name=l_CCN_P sig_type=std_logic lab=outn}
C {lab_pin.sym} 4780 270 0 0 {name=l_CCN_M sig_type=std_logic lab=vss}
T {4.8 pF, sets CMFB phase margin with the larger M4} 4820 288 0 0 0.2 0.2 {}
T {inp drives side A, which sinks from outn, so a rise of inp - inn pushes current out of outp.} 0 1272 0 0 0.25 0.25 {}
T {MES takes the sensed common mode (cms) and MER the reference (cmr). Swapping the two nets turns the loop positive.} 3120 1272 0 0 0.25 0.25 {}
T {CCP and CCN load each output with 4.8 pF to vss for the common-mode loop, so the ladder capacitors must be reduced by it.} 4160 552 0 0 0.25 0.25 {}
T {drain reference} 5300 -120 0 0 0.4 0.4 {}
T {The booster reference vdl sits at tail + vd2 - vtr, so that VDS of M2 is set by bias_core and not by the input common mode.
Its tail input cancels the 2f ripple of the tail from VDS, which halves the third harmonic, and it makes Gm independent of
each node's common-mode offset. Its own noise moves both drains alike, so it is rejected.} 5300 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 120 0 0 {name=MDT1
l=8u
w=1.25u
ng=1
m="1 as=0.75p ad=0.75p ps=3.7u pd=3.7u"
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 5420 150 0 1 {name=l_MDT1_D sig_type=std_logic lab=dt1}
C {lab_pin.sym} 5380 120 0 0 {name=l_MDT1_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 5420 90 0 1 {name=l_MDT1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5420 120 0 1 {name=l_MDT1_B sig_type=std_logic lab=vdd}
T {tail: 1.25 x MDT2, 0.27 uA} 5440 168 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5800 120 0 0 {name=MDT2
l=8u
w=1u
ng=1
m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u"
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 5820 150 0 1 {name=l_MDT2_D sig_type=std_logic lab=dt2}
C {lab_pin.sym} 5780 120 0 0 {name=l_MDT2_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 5820 90 0 1 {name=l_MDT2_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5820 120 0 1 {name=l_MDT2_B sig_type=std_logic lab=vdd}
T {tail: half of MET, 0.2 uA} 5840 168 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 360 0 0 {name=MDF
l=8u
w=8u
ng=1
m="1 as=4.8p ad=4.8p ps=17.2u pd=17.2u"
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 5420 390 0 1 {name=l_MDF_D sig_type=std_logic lab=vdl}
C {lab_pin.sym} 5380 360 0 0 {name=l_MDF_G sig_type=std_logic lab=vdl}
C {lab_pin.sym} 5420 330 0 1 {name=l_MDF_S sig_type=std_logic lab=dt1}
C {lab_pin.sym} 5420 360 0 1 {name=l_MDF_B sig_type=std_logic lab=vdd}
T {feedback input: 64 um2 for offset} 5440 408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 360 0 0 {name=MDP
l=8u
w=8u
ng=1
m="1 as=4.8p ad=4.8p ps=17.2u pd=17.2u"
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 5620 390 0 1 {name=l_MDP_D sig_type=std_logic lab=dda}
C {lab_pin.sym} 5580 360 0 0 {name=l_MDP_G sig_type=std_logic lab=vd2}
C {lab_pin.sym} 5620 330 0 1 {name=l_MDP_S sig_type=std_logic lab=dt1}
C {lab_pin.sym} 5620 360 0 1 {name=l_MDP_B sig_type=std_logic lab=vdd}
T {reference input: matches MDF} 5640 408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5800 360 0 0 {name=MDS
l=8u
w=8u
ng=1
m="1 as=4.8p ad=4.8p ps=17.2u pd=17.2u"
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 5820 390 0 1 {name=l_MDS_D sig_type=std_logic lab=dda}
C {lab_pin.sym} 5780 360 0 0 {name=l_MDS_G sig_type=std_logic lab=tail}
C {lab_pin.sym} 5820 330 0 1 {name=l_MDS_S sig_type=std_logic lab=dt2}
C {lab_pin.sym} 5820 360 0 1 {name=l_MDS_B sig_type=std_logic lab=vdd}
T {tail sense: matches MDF} 5840 408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6000 360 0 0 {name=MDR
l=8u
w=8u
ng=1
m="1 as=4.8p ad=4.8p ps=17.2u pd=17.2u"
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 6020 390 0 1 {name=l_MDR_D sig_type=std_logic lab=vdl}
C {lab_pin.sym} 5980 360 0 0 {name=l_MDR_G sig_type=std_logic lab=vtr}
C {lab_pin.sym} 6020 330 0 1 {name=l_MDR_S sig_type=std_logic lab=dt2}
C {lab_pin.sym} 6020 360 0 1 {name=l_MDR_B sig_type=std_logic lab=vdd}
T {replica tail: matches MDF} 6040 408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5600 640 0 0 {name=MDL1
l=32u
w=4u
ng=1
m="1 as=2.4p ad=2.4p ps=9.2u pd=9.2u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5620 610 0 1 {name=l_MDL1_D sig_type=std_logic lab=dda}
C {lab_pin.sym} 5580 640 0 0 {name=l_MDL1_G sig_type=std_logic lab=dda}
C {lab_pin.sym} 5620 670 0 1 {name=l_MDL1_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 5620 640 0 1 {name=l_MDL1_B sig_type=std_logic lab=vss}
T {mirror: 128 um2, its offset dominated the follower} 5640 688 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5800 640 0 0 {name=MDL2
l=32u
w=4u
ng=1
m="1 as=2.4p ad=2.4p ps=9.2u pd=9.2u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5820 610 0 1 {name=l_MDL2_D sig_type=std_logic lab=vdl}
C {lab_pin.sym} 5780 640 0 0 {name=l_MDL2_G sig_type=std_logic lab=dda}
C {lab_pin.sym} 5820 670 0 1 {name=l_MDL2_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 5820 640 0 1 {name=l_MDL2_B sig_type=std_logic lab=vss}
T {mirror output: matches MDL1} 5840 688 0 0 0.2 0.2 {}
C {iopin.sym} -300 640 0 0 {name=p20 lab=en}
C {iopin.sym} -300 680 0 0 {name=p21 lab=enb}
T {power-down clamps} 6400 -120 0 0 0.3 0.3 {}
T {Minimum switches, off while en is high. The ladder holds the outputs at vss in power-down, so the signal path, boosters
and booster reference go to vss too and no clamp carries current. The M4 gates are held low, so M4 starts fully on and lifts
the outputs at wake-up.} 6400 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6500 120 0 0 {name=MPDBA
l=1u
w=1u
ng=1
m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 6520 150 0 1 {name=l_MPDBA_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 6480 120 0 0 {name=l_MPDBA_G sig_type=std_logic lab=enb}
C {lab_pin.sym} 6520 90 0 1 {name=l_MPDBA_D sig_type=std_logic lab=boost_a_out}
C {lab_pin.sym} 6520 120 0 1 {name=l_MPDBA_B sig_type=std_logic lab=vss}
T {booster A output, M1A off} 6540 168 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6500 240 0 0 {name=MPDBB
l=1u
w=1u
ng=1
m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 6520 270 0 1 {name=l_MPDBB_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 6480 240 0 0 {name=l_MPDBB_G sig_type=std_logic lab=enb}
C {lab_pin.sym} 6520 210 0 1 {name=l_MPDBB_D sig_type=std_logic lab=boost_b_out}
C {lab_pin.sym} 6520 240 0 1 {name=l_MPDBB_B sig_type=std_logic lab=vss}
T {booster B output, M1B off} 6540 288 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6500 360 0 0 {name=MPDVA
l=1u
w=1u
ng=1
m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 6520 390 0 1 {name=l_MPDVA_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 6480 360 0 0 {name=l_MPDVA_G sig_type=std_logic lab=enb}
C {lab_pin.sym} 6520 330 0 1 {name=l_MPDVA_D sig_type=std_logic lab=vd2a}
C {lab_pin.sym} 6520 360 0 1 {name=l_MPDVA_B sig_type=std_logic lab=vss}
T {M2A drain, open when M1A and M2A are off} 6540 408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6500 480 0 0 {name=MPDVB
l=1u
w=1u
ng=1
m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 6520 510 0 1 {name=l_MPDVB_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 6480 480 0 0 {name=l_MPDVB_G sig_type=std_logic lab=enb}
C {lab_pin.sym} 6520 450 0 1 {name=l_MPDVB_D sig_type=std_logic lab=vd2b}
C {lab_pin.sym} 6520 480 0 1 {name=l_MPDVB_B sig_type=std_logic lab=vss}
T {M2B drain} 6540 528 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6500 600 0 0 {name=MPDT
l=1u
w=1u
ng=1
m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 6520 630 0 1 {name=l_MPDT_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 6480 600 0 0 {name=l_MPDT_G sig_type=std_logic lab=enb}
C {lab_pin.sym} 6520 570 0 1 {name=l_MPDT_D sig_type=std_logic lab=tail}
C {lab_pin.sym} 6520 600 0 1 {name=l_MPDT_B sig_type=std_logic lab=vss}
T {tail, open when the inputs are low} 6540 648 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6500 720 0 0 {name=MPDS
l=1u
w=1u
ng=1
m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u"
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 6520 750 0 1 {name=l_MPDS_D sig_type=std_logic lab=cms}
C {lab_pin.sym} 6480 720 0 0 {name=l_MPDS_G sig_type=std_logic lab=en}
C {lab_pin.sym} 6520 690 0 1 {name=l_MPDS_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6520 720 0 1 {name=l_MPDS_B sig_type=std_logic lab=vdd}
T {sense divider, fp and fn through RP and RN} 6540 768 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6500 840 0 0 {name=MPDR
l=1u
w=1u
ng=1
m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 6520 870 0 1 {name=l_MPDR_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 6480 840 0 0 {name=l_MPDR_G sig_type=std_logic lab=enb}
C {lab_pin.sym} 6520 810 0 1 {name=l_MPDR_D sig_type=std_logic lab=cmr}
C {lab_pin.sym} 6520 840 0 1 {name=l_MPDR_B sig_type=std_logic lab=vss}
T {reference follower output} 6540 888 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6500 960 0 0 {name=MPDC
l=1u
w=1u
ng=1
m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 6520 990 0 1 {name=l_MPDC_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 6480 960 0 0 {name=l_MPDC_G sig_type=std_logic lab=enb}
C {lab_pin.sym} 6520 930 0 1 {name=l_MPDC_D sig_type=std_logic lab=cmfb_out}
C {lab_pin.sym} 6520 960 0 1 {name=l_MPDC_B sig_type=std_logic lab=vss}
T {M4 gates low, c4a, c4b and c4e at vdd} 6540 1008 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6500 1080 0 0 {name=MPDL
l=1u
w=1u
ng=1
m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 6520 1110 0 1 {name=l_MPDL_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 6480 1080 0 0 {name=l_MPDL_G sig_type=std_logic lab=enb}
C {lab_pin.sym} 6520 1050 0 1 {name=l_MPDL_D sig_type=std_logic lab=vdl}
C {lab_pin.sym} 6520 1080 0 1 {name=l_MPDL_B sig_type=std_logic lab=vss}
T {booster reference} 6540 1128 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6500 1200 0 0 {name=MPDF
l=1u
w=1u
ng=1
m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 6520 1230 0 1 {name=l_MPDF_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 6480 1200 0 0 {name=l_MPDF_G sig_type=std_logic lab=enb}
C {lab_pin.sym} 6520 1170 0 1 {name=l_MPDF_D sig_type=std_logic lab=dt1}
C {lab_pin.sym} 6520 1200 0 1 {name=l_MPDF_B sig_type=std_logic lab=vss}
T {follower tail 1} 6540 1248 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6500 1320 0 0 {name=MPDG
l=1u
w=1u
ng=1
m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 6520 1350 0 1 {name=l_MPDG_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 6480 1320 0 0 {name=l_MPDG_G sig_type=std_logic lab=enb}
C {lab_pin.sym} 6520 1290 0 1 {name=l_MPDG_D sig_type=std_logic lab=dt2}
C {lab_pin.sym} 6520 1320 0 1 {name=l_MPDG_B sig_type=std_logic lab=vss}
T {follower tail 2} 6540 1368 0 0 0.2 0.2 {}
