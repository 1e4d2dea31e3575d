v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gm_cell triode transconductor} -1500 -340 0 0 0.6 0.6 {}
T {ports} -1500 -200 0 0 0.4 0.4 {}
C {ipin.sym} -1400 -120 0 0 {name=p1 lab=inp}
C {ipin.sym} -1400 -80 0 0 {name=p2 lab=inn}
C {opin.sym} -1400 -40 0 0 {name=p3 lab=outp}
C {opin.sym} -1400 0 0 0 {name=p4 lab=outn}
C {ipin.sym} -1400 40 0 0 {name=p5 lab=vd2}
C {ipin.sym} -1400 80 0 0 {name=p6 lab=vtn}
C {ipin.sym} -1400 120 0 0 {name=p7 lab=vbp}
C {ipin.sym} -1400 160 0 0 {name=p8 lab=vbpc}
C {ipin.sym} -1400 200 0 0 {name=p9 lab=vbf}
C {ipin.sym} -1400 240 0 0 {name=p10 lab=vcm}
C {iopin.sym} -1400 280 0 0 {name=p11 lab=vdd}
C {iopin.sym} -1400 320 0 0 {name=p12 lab=vss}
C {opin.sym} -1400 360 0 0 {name=p13 lab=cmfb_out}
C {ipin.sym} -1400 400 0 0 {name=p14 lab=cmfb_in}
C {opin.sym} -1400 440 0 0 {name=p15 lab=boost_a_out}
C {ipin.sym} -1400 480 0 0 {name=p16 lab=boost_a_in}
C {opin.sym} -1400 520 0 0 {name=p17 lab=boost_b_out}
C {ipin.sym} -1400 560 0 0 {name=p18 lab=boost_b_in}
C {ipin.sym} -1400 600 0 0 {name=p19 lab=vtr}
C {ipin.sym} -1400 640 0 0 {name=p20 lab=en}
C {ipin.sym} -1400 680 0 0 {name=p21 lab=enb}
T {The booster reference vdl sits at tail + vd2 - vtr, so that VDS of M2 is set by bias_core and not by the input common mode.
Its tail input cancels the 2f ripple of the tail from VDS, which halves the third harmonic, and it makes Gm independent of
each node's common-mode offset. Its own noise moves both drains alike, so it is rejected.} -250 1230 0 0 0.3 0.3 {}
T {MES takes the sensed common mode (cms) and MER the reference (cmr). Swapping the two nets turns the loop positive.} 2300 1010 0 0 0.3 0.3 {}
T {Loop-break pin pairs (cmfb, boost_a, boost_b). The parent joins each pair by wire, and benches open them to measure the loop gain.} -1500 1400 0 0 0.3 0.3 {}
T {inp drives side A, which sinks from outn, so a rise of inp - inn pushes current out of outp.} -1500 1450 0 0 0.3 0.3 {}
T {CCP and CCN load each output with 4.8 pF to vss for the common-mode loop, so the ladder capacitors must be reduced by it.} -1500 1500 0 0 0.3 0.3 {}
T {Power-down switches (MPD*) are drawn beside the nodes they clamp. They are minimum size and off while en is high.
The ladder holds the outputs at vss in power-down, so the signal path, boosters and booster reference go to vss too
and no clamp carries current. The M4 gates are held low, so M4 starts fully on and lifts the outputs at wake-up.} -1500 1550 0 0 0.3 0.3 {}
T {Branch currents (green) are at tt, code 16, from the operating point of benches/gm_cell.sp. That bench holds outp and outn
at vcm, so M4 and M1 differ by the current the holding sources take. The power-down switches carry under 0.1 pA.} -1500 1672 0 0 0.3 0.3 {}
T {signal path} 100 -240 0 0 0.4 0.4 {}
T {booster A} -940 -240 0 0 0.4 0.4 {}
T {booster B} 1300 -240 0 0 0.4 0.4 {}
T {drain reference} -500 720 0 0 0.4 0.4 {}
T {common-mode sense} 2300 -240 0 0 0.4 0.4 {}
T {error amplifier} 2300 580 0 0 0.4 0.4 {}
T {common-mode compensation} 4100 200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 1 {name=M4A
l=8u
w=4u
ng=1
m="1 as=2.4p ad=2.4p ps=9.2u pd=9.2u"
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 0 0 1 {name=l_M4A_G sig_type=std_logic lab=cmfb_in}
C {lab_pin.sym} 280 -30 1 0 {name=l_M4A_S sig_type=std_logic lab=vdd}
T {load: 32 um2 for flicker, CMFB driven} 288 36 0 0 0.2 0.2 {}
T {1.1 uA} 274 36 0 1 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 130 0 1 {name=M3A
l=2u
w=8u
ng=1
m="1 as=4.8p ad=4.8p ps=17.2u pd=17.2u"
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 130 0 1 {name=l_M3A_G sig_type=std_logic lab=vbpc}
T {cascode: wide, own well, 0.5 V on M4} 288 166 0 0 0.2 0.2 {}
T {1.1 uA} 274 166 0 1 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 280 0 1 {name=M1A
l=2u
w=4u
ng=1
m="1 as=2.4p ad=2.4p ps=9.2u pd=9.2u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 280 0 1 {name=l_M1A_G sig_type=std_logic lab=boost_a_in}
C {lab_pin.sym} 280 280 0 0 {name=l_M1A_B sig_type=std_logic lab=vss}
T {regulated cascode: 8 um2 for matching} 288 316 0 0 0.2 0.2 {}
T {1.1 uA} 274 316 0 1 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 430 0 1 {name=M2A
l=20u
w=1.2u
ng=1
m="1 as=0.72p ad=0.72p ps=3.6u pd=3.6u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 430 0 1 {name=l_M2A_G sig_type=std_logic lab=inp}
C {lab_pin.sym} 280 430 0 0 {name=l_M2A_B sig_type=std_logic lab=vss}
T {triode pair: W/L of M0, 24 um2 for matching} 288 466 0 0 0.2 0.2 {}
T {1.1 uA} 274 466 0 1 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 590 0 1 {name=MG6A
l=2u
w=4u
ng=1
m="1 as=2.4p ad=2.4p ps=9.2u pd=9.2u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 590 0 1 {name=l_MG6A_G sig_type=std_logic lab=vtn}
C {lab_pin.sym} 280 620 3 0 {name=l_MG6A_S sig_type=std_logic lab=vss}
T {tail: vtn unit, ID2} 296 626 0 0 0.2 0.2 {}
T {1.1 uA} 268 626 0 1 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=M4B
l=8u
w=4u
ng=1
m="1 as=2.4p ad=2.4p ps=9.2u pd=9.2u"
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 680 0 0 0 {name=l_M4B_G sig_type=std_logic lab=cmfb_in}
C {lab_pin.sym} 720 -30 1 0 {name=l_M4B_S sig_type=std_logic lab=vdd}
T {load: 32 um2 for flicker, CMFB driven} 728 36 0 0 0.2 0.2 {}
T {1.1 uA} 714 36 0 1 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 130 0 0 {name=M3B
l=2u
w=8u
ng=1
m="1 as=4.8p ad=4.8p ps=17.2u pd=17.2u"
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 680 130 0 0 {name=l_M3B_G sig_type=std_logic lab=vbpc}
T {cascode: wide, own well, 0.5 V on M4} 728 166 0 0 0.2 0.2 {}
T {1.1 uA} 714 166 0 1 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 280 0 0 {name=M1B
l=2u
w=4u
ng=1
m="1 as=2.4p ad=2.4p ps=9.2u pd=9.2u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 680 280 0 0 {name=l_M1B_G sig_type=std_logic lab=boost_b_in}
C {lab_pin.sym} 720 280 0 1 {name=l_M1B_B sig_type=std_logic lab=vss}
T {regulated cascode: 8 um2 for matching} 728 316 0 0 0.2 0.2 {}
T {1.1 uA} 714 316 0 1 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 430 0 0 {name=M2B
l=20u
w=1.2u
ng=1
m="1 as=0.72p ad=0.72p ps=3.6u pd=3.6u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 680 430 0 0 {name=l_M2B_G sig_type=std_logic lab=inn}
C {lab_pin.sym} 720 430 0 1 {name=l_M2B_B sig_type=std_logic lab=vss}
T {triode pair: W/L of M0, 24 um2 for matching} 728 466 0 0 0.2 0.2 {}
T {1.1 uA} 714 466 0 1 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 590 0 0 {name=MG6B
l=2u
w=4u
ng=1
m="1 as=2.4p ad=2.4p ps=9.2u pd=9.2u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 680 590 0 0 {name=l_MG6B_G sig_type=std_logic lab=vtn}
C {lab_pin.sym} 720 620 3 0 {name=l_MG6B_S sig_type=std_logic lab=vss}
T {tail: vtn unit, ID2} 736 626 0 0 0.2 0.2 {}
T {1.1 uA} 708 626 0 1 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 0 0 0 {name=MBTA
l=8u
w=2u
ng=1
m="1 as=1.2p ad=1.2p ps=5.2u pd=5.2u"
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -620 0 0 0 {name=l_MBTA_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} -580 -30 1 0 {name=l_MBTA_S sig_type=std_logic lab=vdd}
T {tail: about ID2/2, 4x for booster noise} -572 36 0 0 0.2 0.2 {}
T {0.60 uA} -586 36 0 1 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 130 0 1 {name=MBOA
l=8u
w=8u
ng=1
m="1 as=4.8p ad=4.8p ps=17.2u pd=17.2u"
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -320 130 0 0 {name=l_MBOA_B sig_type=std_logic lab=vdd}
T {input: 64 um2 for flicker and offset} -192 166 0 0 0.2 0.2 {}
T {0.30 uA} -326 166 0 1 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} -860 130 0 0 {name=MBRA
l=8u
w=8u
ng=1
m="1 as=4.8p ad=4.8p ps=17.2u pd=17.2u"
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -840 130 0 1 {name=l_MBRA_B sig_type=std_logic lab=vdd}
T {input: matches MBOA} -832 166 0 0 0.2 0.2 {}
T {0.30 uA} -846 166 0 1 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} -820 280 0 1 {name=MBNA
l=32u
w=1u
ng=1
m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -840 310 3 0 {name=l_MBNA_S sig_type=std_logic lab=vss}
T {mirror diode: 1/32, low gm for noise} -824 316 0 0 0.2 0.2 {}
T {0.30 uA} -852 316 0 1 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} -340 280 0 0 {name=MBMA
l=32u
w=1u
ng=1
m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -320 310 3 0 {name=l_MBMA_S sig_type=std_logic lab=vss}
T {mirror output} -304 316 0 0 0.2 0.2 {}
T {0.30 uA} -332 316 0 1 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 1 {name=MBTB
l=8u
w=2u
ng=1
m="1 as=1.2p ad=1.2p ps=5.2u pd=5.2u"
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 0 0 1 {name=l_MBTB_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1580 -30 1 0 {name=l_MBTB_S sig_type=std_logic lab=vdd}
T {tail: about ID2/2, 4x for booster noise} 1588 36 0 0 0.2 0.2 {}
T {0.60 uA} 1574 36 0 1 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 130 0 0 {name=MBOB
l=8u
w=8u
ng=1
m="1 as=4.8p ad=4.8p ps=17.2u pd=17.2u"
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 130 0 1 {name=l_MBOB_B sig_type=std_logic lab=vdd}
T {input: 64 um2 for flicker and offset} 1328 166 0 0 0.2 0.2 {}
T {0.30 uA} 1314 166 0 1 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1860 130 0 1 {name=MBRB
l=8u
w=8u
ng=1
m="1 as=4.8p ad=4.8p ps=17.2u pd=17.2u"
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1840 130 0 0 {name=l_MBRB_B sig_type=std_logic lab=vdd}
T {input: matches MBOB} 1948 166 0 0 0.2 0.2 {}
T {0.30 uA} 1834 166 0 1 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 280 0 0 {name=MBNB
l=32u
w=1u
ng=1
m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1840 310 3 0 {name=l_MBNB_S sig_type=std_logic lab=vss}
T {mirror diode: 1/32, low gm for noise} 1948 316 0 0 0.2 0.2 {}
T {0.30 uA} 1828 316 0 1 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 280 0 1 {name=MBMB
l=32u
w=1u
ng=1
m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 310 3 0 {name=l_MBMB_S sig_type=std_logic lab=vss}
T {mirror output} 1336 316 0 0 0.2 0.2 {}
T {0.30 uA} 1308 316 0 1 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} -760 470 0 0 {name=CBA
model=cap_cmim
w=34.64e-6
l=34.64e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -760 440 1 0 {name=l_CBA_c0 sig_type=std_logic lab=boost_a_out}
T {booster compensation, 1.8 pF to the tail: M1A's gate follows the tail at wake-up, 68 deg at ff_cold} -752 545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1760 470 0 0 {name=CBB
model=cap_cmim
w=34.64e-6
l=34.64e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1760 440 1 0 {name=l_CBB_c0 sig_type=std_logic lab=boost_b_out}
T {booster compensation, 1.8 pF to the tail: M1B's gate follows the tail at wake-up, 68 deg at ff_cold} 1948 506 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=MFP
l=2u
w=2u
ng=1
m="1 as=1.2p ad=1.2p ps=5.2u pd=5.2u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 -30 1 0 {name=l_MFP_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=l_MFP_G sig_type=std_logic lab=outp}
C {lab_pin.sym} 2420 0 0 1 {name=l_MFP_B sig_type=std_logic lab=vss}
T {follower: output near 0.95 V} 2428 36 0 0 0.2 0.2 {}
T {0.22 uA} 2414 36 0 1 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 0 0 1 {name=MFN
l=2u
w=2u
ng=1
m="1 as=1.2p ad=1.2p ps=5.2u pd=5.2u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3280 -30 1 0 {name=l_MFN_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3320 0 0 1 {name=l_MFN_G sig_type=std_logic lab=outn}
C {lab_pin.sym} 3280 0 0 0 {name=l_MFN_B sig_type=std_logic lab=vss}
T {follower: output near 0.95 V} 3288 36 0 0 0.2 0.2 {}
T {0.22 uA} 3274 36 0 1 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 0 0 0 {name=MFR
l=2u
w=2u
ng=1
m="1 as=1.2p ad=1.2p ps=5.2u pd=5.2u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3720 -30 1 0 {name=l_MFR_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3680 0 0 0 {name=l_MFR_G sig_type=std_logic lab=vcm}
C {lab_pin.sym} 3720 0 0 1 {name=l_MFR_B sig_type=std_logic lab=vss}
T {reference follower, matches MFP} 3728 36 0 0 0.2 0.2 {}
T {0.22 uA} 3714 36 0 1 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 360 0 0 {name=MFBP
l=4u
w=1u
ng=1
m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2380 360 0 0 {name=l_MFBP_G sig_type=std_logic lab=vbf}
C {lab_pin.sym} 2420 390 3 0 {name=l_MFBP_S sig_type=std_logic lab=vss}
T {vbf unit, IBF} 2436 396 0 0 0.2 0.2 {}
T {0.22 uA} 2408 396 0 1 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 360 0 1 {name=MFBN
l=4u
w=1u
ng=1
m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3320 360 0 1 {name=l_MFBN_G sig_type=std_logic lab=vbf}
C {lab_pin.sym} 3280 390 3 0 {name=l_MFBN_S sig_type=std_logic lab=vss}
T {vbf unit, IBF} 3296 396 0 0 0.2 0.2 {}
T {0.22 uA} 3268 396 0 1 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 360 0 0 {name=MFBR
l=4u
w=1u
ng=1
m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3680 360 0 0 {name=l_MFBR_G sig_type=std_logic lab=vbf}
C {lab_pin.sym} 3720 390 3 0 {name=l_MFBR_S sig_type=std_logic lab=vss}
T {vbf unit, IBF} 3736 396 0 0 0.2 0.2 {}
T {0.22 uA} 3708 396 0 1 0.2 0.2 {layer=4}
C {sg13g2_pr/rhigh.sym} 2560 150 0 0 {name=RP
w=0.5e-6
l=850e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
T {2.75 MOhm at tt: sense lag of the divider under 1.5 us, current well below IBF} 2440 268 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3140 210 0 1 {name=RN
w=0.5e-6
l=850e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
T {2.75 MOhm at tt: sense lag of the divider under 1.5 us, current well below IBF} 2870 286 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 150 0 0 {name=CFP
model=cap_cmim
w=16e-6
l=16e-6
m=1
spiceprefix=X
}
T {bypass: cancels divider pole} 2440 286 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 150 0 0 {name=CFN
model=cap_cmim
w=16e-6
l=16e-6
m=1
spiceprefix=X
}
T {bypass: cancels divider pole} 2870 268 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3110 480 0 0 {name=MET
l=8u
w=2u
ng=1
m="1 as=1.2p ad=1.2p ps=5.2u pd=5.2u"
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3090 480 0 0 {name=l_MET_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3130 450 1 0 {name=l_MET_S sig_type=std_logic lab=vdd}
T {tail: ID2/2, so that the mirror poles lie above the CM crossover} 3138 516 0 0 0.2 0.2 {}
T {0.60 uA} 3124 516 0 1 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 2870 600 0 0 {name=MES
l=4u
w=8u
ng=1
m="1 as=4.8p ad=4.8p ps=17.2u pd=17.2u"
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2890 600 0 1 {name=l_MES_B sig_type=std_logic lab=vdd}
T {sense input: 32 um2 for offset} 2898 636 0 0 0.2 0.2 {}
T {0.30 uA} 2884 636 0 1 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 3390 600 0 1 {name=MER
l=4u
w=8u
ng=1
m="1 as=4.8p ad=4.8p ps=17.2u pd=17.2u"
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3370 600 0 0 {name=l_MER_B sig_type=std_logic lab=vdd}
T {reference input: matches MES} 3378 636 0 0 0.2 0.2 {}
T {0.30 uA} 3364 636 0 1 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 2870 750 0 0 {name=MENS
l=2u
w=1u
ng=1
m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2890 780 3 0 {name=l_MENS_S sig_type=std_logic lab=vss}
T {mirror diode: L 2 for a fast pole at eas} 2906 786 0 0 0.2 0.2 {}
T {0.30 uA} 2878 786 0 1 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 3390 750 0 1 {name=MENR
l=2u
w=1u
ng=1
m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3370 780 3 0 {name=l_MENR_S sig_type=std_logic lab=vss}
T {balance diode: matches MENS} 3386 786 0 0 0.2 0.2 {}
T {0.30 uA} 3358 786 0 1 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 2660 750 0 1 {name=MEM1
l=2u
w=0.875u
ng=1
m="1 as=0.525p ad=0.525p ps=2.95u pd=2.95u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2640 720 1 0 {name=l_MEM1_D sig_type=std_logic lab=cmfb_out}
C {lab_pin.sym} 2640 780 3 0 {name=l_MEM1_S sig_type=std_logic lab=vss}
T {mirror 1.75:1, 1 of 2} 2656 786 0 0 0.2 0.2 {}
T {0.30 uA} 2622 786 0 1 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 2660 900 0 1 {name=MEM2
l=2u
w=0.875u
ng=1
m="1 as=0.525p ad=0.525p ps=2.95u pd=2.95u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2640 870 1 0 {name=l_MEM2_D sig_type=std_logic lab=cmfb_out}
C {lab_pin.sym} 2640 930 3 0 {name=l_MEM2_S sig_type=std_logic lab=vss}
T {mirror 1.75:1, 2 of 2} 2656 936 0 0 0.2 0.2 {}
T {0.30 uA} 2628 936 0 1 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 300 0 0 {name=MEP
l=8u
w=1.75u
ng=1
m="1 as=1.05p ad=1.05p ps=4.7u pd=4.7u"
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4180 300 0 0 {name=l_MEP_G sig_type=std_logic lab=cmfb_out}
C {lab_pin.sym} 4220 270 1 0 {name=l_MEP_S sig_type=std_logic lab=vdd}
T {M4 diode: 0.44 ID2, 1.75/8 against M4's 4/8 for ID2} 4228 336 0 0 0.2 0.2 {}
T {0.50 uA} 4214 336 0 1 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 430 0 0 {name=MEPC
l=2u
w=3.5u
ng=1
m="1 as=2.1p ad=2.1p ps=8.2u pd=8.2u"
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4180 430 0 0 {name=l_MEPC_G sig_type=std_logic lab=vbpc}
T {cascode: twice MEP's width, same VSD as M4} 4228 466 0 0 0.2 0.2 {}
T {0.50 uA} 4214 466 0 1 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 1090 220 0 0 {name=CCP
model=cap_cmim
w=56.57e-6
l=56.57e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1090 250 3 0 {name=l_CCP_c1 sig_type=std_logic lab=vss}
T {4.8 pF, sets CMFB phase margin with the larger M4} 990 200 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -90 220 0 0 {name=CCN
model=cap_cmim
w=56.57e-6
l=56.57e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -90 250 3 0 {name=l_CCN_c1 sig_type=std_logic lab=vss}
T {4.8 pF, sets CMFB phase margin with the larger M4} 10 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 790 0 0 {name=MDT1
l=8u
w=1.25u
ng=1
m="1 as=0.75p ad=0.75p ps=3.7u pd=3.7u"
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -40 790 0 0 {name=l_MDT1_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 0 760 1 0 {name=l_MDT1_S sig_type=std_logic lab=vdd}
T {tail: 1.25 x MDT2, 0.39 uA} 8 826 0 0 0.2 0.2 {}
T {0.39 uA} -6 826 0 1 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 790 0 0 {name=MDT2
l=8u
w=1u
ng=1
m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u"
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 790 0 0 {name=l_MDT2_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 840 760 1 0 {name=l_MDT2_S sig_type=std_logic lab=vdd}
T {tail: half of MET, 0.31 uA} 848 826 0 0 0.2 0.2 {}
T {0.31 uA} 834 826 0 1 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} -320 930 0 0 {name=MDF
l=8u
w=5.3u
ng=1
m="1 as=3.18p ad=3.18p ps=11.8u pd=11.8u"
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -300 930 0 1 {name=l_MDF_B sig_type=std_logic lab=vdd}
T {feedback input: W/L 2/3, the gm of MDS at 1.25 x its current} -292 966 0 0 0.2 0.2 {}
T {0.19 uA} -346 966 0 1 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 930 0 1 {name=MDP
l=8u
w=5.3u
ng=1
m="1 as=3.18p ad=3.18p ps=11.8u pd=11.8u"
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 930 0 1 {name=l_MDP_G sig_type=std_logic lab=vd2}
C {lab_pin.sym} 300 930 0 0 {name=l_MDP_B sig_type=std_logic lab=vdd}
T {reference input: matches MDF} 308 966 0 0 0.2 0.2 {}
T {0.19 uA} 294 966 0 1 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 930 0 0 {name=MDS
l=8u
w=8u
ng=1
m="1 as=4.8p ad=4.8p ps=17.2u pd=17.2u"
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 930 0 1 {name=l_MDS_B sig_type=std_logic lab=vdd}
T {tail sense: 64 um2 for offset} 548 966 0 0 0.2 0.2 {}
T {0.16 uA} 534 966 0 1 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 930 0 1 {name=MDR
l=8u
w=8u
ng=1
m="1 as=4.8p ad=4.8p ps=17.2u pd=17.2u"
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 930 0 1 {name=l_MDR_G sig_type=std_logic lab=vtr}
C {lab_pin.sym} 1140 930 0 0 {name=l_MDR_B sig_type=std_logic lab=vdd}
T {replica tail: matches MDS} 1148 966 0 0 0.2 0.2 {}
T {0.16 uA} 1134 966 0 1 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1080 0 1 {name=MDL1
l=32u
w=4u
ng=1
m="1 as=2.4p ad=2.4p ps=9.2u pd=9.2u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 300 1110 3 0 {name=l_MDL1_S sig_type=std_logic lab=vss}
T {mirror: 128 um2, its offset dominated the follower} 316 1132 0 0 0.2 0.2 {}
T {0.35 uA} 288 1116 0 1 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1080 0 0 {name=MDL2
l=32u
w=4u
ng=1
m="1 as=2.4p ad=2.4p ps=9.2u pd=9.2u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 1110 3 0 {name=l_MDL2_S sig_type=std_logic lab=vss}
T {mirror output: matches MDL1} 636 1116 0 0 0.2 0.2 {}
T {0.35 uA} 608 1116 0 1 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} -560 470 0 0 {name=MPDBA
l=1u
w=1u
ng=1
m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -540 440 1 0 {name=l_MPDBA_D sig_type=std_logic lab=boost_a_out}
C {lab_pin.sym} -580 470 0 0 {name=l_MPDBA_G sig_type=std_logic lab=enb}
C {lab_pin.sym} -540 500 3 0 {name=l_MPDBA_S sig_type=std_logic lab=vss}
T {booster A output, M1A off} -524 506 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 470 0 1 {name=MPDBB
l=1u
w=1u
ng=1
m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1540 440 1 0 {name=l_MPDBB_D sig_type=std_logic lab=boost_b_out}
C {lab_pin.sym} 1580 470 0 1 {name=l_MPDBB_G sig_type=std_logic lab=enb}
C {lab_pin.sym} 1540 500 3 0 {name=l_MPDBB_S sig_type=std_logic lab=vss}
T {booster B output, M1B off} 1556 506 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -220 430 0 0 {name=MPDVA
l=1u
w=1u
ng=1
m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -240 430 0 0 {name=l_MPDVA_G sig_type=std_logic lab=enb}
C {lab_pin.sym} -200 460 3 0 {name=l_MPDVA_S sig_type=std_logic lab=vss}
T {M2A drain, open when M1A and M2A are off} -184 466 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 430 0 1 {name=MPDVB
l=1u
w=1u
ng=1
m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1240 430 0 1 {name=l_MPDVB_G sig_type=std_logic lab=enb}
C {lab_pin.sym} 1200 460 3 0 {name=l_MPDVB_S sig_type=std_logic lab=vss}
T {M2B drain} 1216 466 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 730 0 1 {name=MPDT
l=1u
w=1u
ng=1
m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 730 0 1 {name=l_MPDT_G sig_type=std_logic lab=enb}
C {lab_pin.sym} 400 760 3 0 {name=l_MPDT_S sig_type=std_logic lab=vss}
T {tail, open when the inputs are low} 508 766 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2720 470 0 1 {name=MPDS
l=1u
w=1u
ng=1
m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u"
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2740 470 0 1 {name=l_MPDS_G sig_type=std_logic lab=en}
C {lab_pin.sym} 2700 440 1 0 {name=l_MPDS_S sig_type=std_logic lab=vdd}
T {sense divider, fp and fn through RP and RN} 2440 506 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3620 470 0 0 {name=MPDR
l=1u
w=1u
ng=1
m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3600 470 0 0 {name=l_MPDR_G sig_type=std_logic lab=enb}
C {lab_pin.sym} 3640 500 3 0 {name=l_MPDR_S sig_type=std_logic lab=vss}
T {reference follower output} 3656 506 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 580 0 0 {name=MPDC
l=1u
w=1u
ng=1
m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4180 580 0 0 {name=l_MPDC_G sig_type=std_logic lab=enb}
C {lab_pin.sym} 4220 610 3 0 {name=l_MPDC_S sig_type=std_logic lab=vss}
T {M4 gates low, c4a, c4b and c4e at vdd} 4236 616 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -620 1210 0 0 {name=MPDL
l=1u
w=1u
ng=1
m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -640 1210 0 0 {name=l_MPDL_G sig_type=std_logic lab=enb}
C {lab_pin.sym} -600 1240 3 0 {name=l_MPDL_S sig_type=std_logic lab=vss}
T {booster reference} -584 1246 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -440 900 0 1 {name=MPDF
l=1u
w=1u
ng=1
m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -420 900 0 1 {name=l_MPDF_G sig_type=std_logic lab=enb}
C {lab_pin.sym} -460 930 3 0 {name=l_MPDF_S sig_type=std_logic lab=vss}
T {follower tail 1} -444 936 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 900 0 0 {name=MPDG
l=1u
w=1u
ng=1
m="1 as=0.6p ad=0.6p ps=3.2u pd=3.2u"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1260 900 0 0 {name=l_MPDG_G sig_type=std_logic lab=enb}
C {lab_pin.sym} 1300 930 3 0 {name=l_MPDG_S sig_type=std_logic lab=vss}
T {follower tail 2} 1316 936 0 0 0.2 0.2 {}
N 280 30 280 100 {}
N 280 160 280 190 {}
N 280 190 280 250 {}
N 280 190 -90 190 {}
N 280 310 280 355 {}
N 280 355 280 400 {}
N 280 460 280 510 {}
N 280 510 280 560 {}
N 720 30 720 100 {}
N 720 160 720 190 {}
N 720 190 720 250 {}
N 720 190 1090 190 {}
N 720 310 720 355 {}
N 720 355 720 400 {}
N 720 460 720 510 {}
N 720 510 720 560 {}
N 280 510 500 510 {}
N 500 510 720 510 {}
N 500 510 500 680 {}
N 500 680 500 700 {}
N -760 500 -760 680 {}
N -760 680 500 680 {}
N 1760 500 1760 680 {}
N 1760 680 500 680 {}
N 500 700 500 930 {}
N 500 700 400 700 {}
N -840 100 -840 65 {}
N -840 65 -580 65 {}
N -580 65 -320 65 {}
N -320 65 -320 100 {}
N -580 30 -580 65 {}
N -840 160 -840 205 {}
N -840 205 -840 250 {}
N -800 280 -800 205 {}
N -800 205 -840 205 {}
N -800 280 -360 280 {}
N -320 160 -320 205 {}
N -320 205 -320 250 {}
N -320 205 -440 205 {}
N -280 130 -200 130 {}
N -200 130 -200 355 {}
N -200 355 280 355 {}
N -200 355 -200 400 {}
N -880 130 -940 130 {}
N -940 130 -940 1180 {}
N 1840 100 1840 65 {}
N 1840 65 1580 65 {}
N 1580 65 1320 65 {}
N 1320 65 1320 100 {}
N 1580 30 1580 65 {}
N 1840 160 1840 205 {}
N 1840 205 1840 250 {}
N 1800 280 1800 205 {}
N 1800 205 1840 205 {}
N 1800 280 1360 280 {}
N 1320 160 1320 205 {}
N 1320 205 1320 250 {}
N 1320 205 1440 205 {}
N 1280 130 1200 130 {}
N 1200 130 1200 355 {}
N 1200 355 720 355 {}
N 1200 355 1200 400 {}
N 1880 130 1940 130 {}
N 1940 130 1940 1180 {}
N -300 900 -300 870 {}
N -300 870 0 870 {}
N 0 870 300 870 {}
N 300 870 300 900 {}
N 0 820 0 870 {}
N -300 870 -460 870 {}
N -460 870 -460 870 {}
N 540 900 540 870 {}
N 540 870 840 870 {}
N 840 870 1140 870 {}
N 1140 870 1140 900 {}
N 840 820 840 870 {}
N 1140 870 1300 870 {}
N 1300 870 1300 870 {}
N 300 960 300 1010 {}
N 300 1010 300 1050 {}
N 300 1010 440 1010 {}
N 440 1010 540 1010 {}
N 540 1010 540 960 {}
N 340 1080 440 1080 {}
N 440 1080 580 1080 {}
N 440 1080 440 1010 {}
N -300 960 -300 990 {}
N -300 990 -300 1180 {}
N -340 930 -340 990 {}
N -340 990 -300 990 {}
N 620 1050 620 1020 {}
N 620 1020 1140 1020 {}
N 1140 960 1140 1020 {}
N 1140 1020 1140 1180 {}
N -940 1180 -600 1180 {}
N -600 1180 -300 1180 {}
N -300 1180 1140 1180 {}
N 1140 1180 1940 1180 {}
N -600 1180 -600 1180 {}
N 2420 30 2420 120 {}
N 2420 120 2420 330 {}
N 2420 120 2560 120 {}
N 2560 120 2700 120 {}
N 3280 30 3280 120 {}
N 3280 120 3280 180 {}
N 3280 180 3280 330 {}
N 3280 120 3000 120 {}
N 3280 180 3140 180 {}
N 2560 180 2700 180 {}
N 2700 180 2850 180 {}
N 2850 180 3000 180 {}
N 2850 180 2850 240 {}
N 2850 240 2850 500 {}
N 2850 500 2850 600 {}
N 2850 240 3140 240 {}
N 2850 500 2700 500 {}
N 3720 30 3720 120 {}
N 3720 120 3720 330 {}
N 3720 120 3560 120 {}
N 3560 120 3560 420 {}
N 3560 420 3560 600 {}
N 3560 600 3410 600 {}
N 3560 420 3640 420 {}
N 3640 420 3640 440 {}
N 2890 570 2890 540 {}
N 2890 540 3130 540 {}
N 3130 540 3370 540 {}
N 3370 540 3370 570 {}
N 3130 510 3130 540 {}
N 2890 630 2890 680 {}
N 2890 680 2890 720 {}
N 2850 750 2850 680 {}
N 2850 680 2890 680 {}
N 2850 680 2760 680 {}
N 2760 680 2760 750 {}
N 2760 750 2680 750 {}
N 2760 750 2760 900 {}
N 2760 900 2680 900 {}
N 3370 630 3370 680 {}
N 3370 680 3370 720 {}
N 3410 750 3410 680 {}
N 3410 680 3370 680 {}
N 4220 330 4220 400 {}
N 4220 460 4220 515 {}
N 4220 515 4220 550 {}
N 4220 515 4300 515 {}
N 280 0 280 -30 {}
N 280 130 280 100 {}
N 280 590 280 620 {}
N 720 0 720 -30 {}
N 720 130 720 100 {}
N 720 590 720 620 {}
N -580 0 -580 -30 {}
N -840 280 -840 310 {}
N -320 280 -320 310 {}
N 1580 0 1580 -30 {}
N 1840 280 1840 310 {}
N 1320 280 1320 310 {}
N 2420 360 2420 390 {}
N 3280 360 3280 390 {}
N 3720 360 3720 390 {}
N 3130 480 3130 450 {}
N 2890 750 2890 780 {}
N 3370 750 3370 780 {}
N 2640 750 2640 780 {}
N 2640 900 2640 930 {}
N 4220 300 4220 270 {}
N 4220 430 4220 400 {}
N 0 790 0 760 {}
N 840 790 840 760 {}
N 300 1080 300 1110 {}
N 620 1080 620 1110 {}
N -540 470 -540 500 {}
N 1540 470 1540 500 {}
N -200 430 -200 460 {}
N 1200 430 1200 460 {}
N 400 730 400 760 {}
N 2700 470 2700 440 {}
N 3640 470 3640 500 {}
N 4220 580 4220 610 {}
N -600 1210 -600 1240 {}
N -460 900 -460 930 {}
N 1300 900 1300 930 {}
C {lab_wire.sym} 280 65 0 0 {name=w_c4a sig_type=std_logic lab=c4a}
C {lab_pin.sym} -90 190 0 0 {name=l1 sig_type=std_logic lab=outn}
C {lab_wire.sym} 720 65 0 0 {name=w_c4b sig_type=std_logic lab=c4b}
C {lab_pin.sym} 1090 190 0 1 {name=l3 sig_type=std_logic lab=outp}
C {lab_wire.sym} 420 510 0 0 {name=w_tail sig_type=std_logic lab=tail}
C {lab_wire.sym} -450 65 0 0 {name=w_bta sig_type=std_logic lab=bta}
C {lab_wire.sym} -580 280 0 0 {name=w_bma sig_type=std_logic lab=bma}
C {lab_pin.sym} -440 205 0 0 {name=l7 sig_type=std_logic lab=boost_a_out}
C {lab_wire.sym} 0 355 0 0 {name=w_vd2a sig_type=std_logic lab=vd2a}
C {lab_wire.sym} 1450 65 0 0 {name=w_btb sig_type=std_logic lab=btb}
C {lab_wire.sym} 1580 280 0 0 {name=w_bmb sig_type=std_logic lab=bmb}
C {lab_pin.sym} 1440 205 0 1 {name=l11 sig_type=std_logic lab=boost_b_out}
C {lab_wire.sym} 1000 355 0 0 {name=w_vd2b sig_type=std_logic lab=vd2b}
C {lab_wire.sym} 150 870 0 0 {name=w_dt1 sig_type=std_logic lab=dt1}
C {lab_wire.sym} 690 870 0 0 {name=w_dt2 sig_type=std_logic lab=dt2}
C {lab_wire.sym} 370 1010 0 0 {name=w_dda sig_type=std_logic lab=dda}
C {lab_wire.sym} 420 1180 0 0 {name=w_vdl sig_type=std_logic lab=vdl}
C {lab_wire.sym} 2490 120 0 0 {name=w_fp sig_type=std_logic lab=fp}
C {lab_wire.sym} 3210 120 0 0 {name=w_fn sig_type=std_logic lab=fn}
C {lab_wire.sym} 2850 380 0 0 {name=w_cms sig_type=std_logic lab=cms}
C {lab_wire.sym} 3640 120 0 0 {name=w_cmr sig_type=std_logic lab=cmr}
C {lab_wire.sym} 3010 540 0 0 {name=w_eat sig_type=std_logic lab=eat}
C {lab_wire.sym} 2810 680 0 0 {name=w_eas sig_type=std_logic lab=eas}
C {lab_wire.sym} 3390 680 0 0 {name=w_ear sig_type=std_logic lab=ear}
C {lab_wire.sym} 4220 365 0 0 {name=w_c4e sig_type=std_logic lab=c4e}
C {lab_pin.sym} 4300 515 0 1 {name=l25 sig_type=std_logic lab=cmfb_out}
