v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {novagm placed with a pin on every port} -420 -480 0 0 0.4 0.4 {}
N -200 -200 -300 -200 {}
N -200 -160 -300 -160 {}
N -200 -120 -300 -120 {}
N -200 -80 -300 -80 {}
N -200 -40 -300 -40 {}
N -200 0 -300 0 {}
N -200 40 -300 40 {}
N -200 80 -300 80 {}
N -200 120 -300 120 {}
N -200 160 -300 160 {}
N 200 -200 300 -200 {}
N 200 -160 300 -160 {}
N 200 -120 300 -120 {}
N 0 -280 0 -340 {}
N 0 -340 -300 -340 {}
N 0 280 0 400 {}
N 0 400 -300 400 {}
C {novagm.sym} 0 0 0 0 {name=x1}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=inn}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=iref}
C {ipin.sym} -300 -80 0 0 {name=p4 lab=en}
C {ipin.sym} -300 -40 0 0 {name=p5 lab=trim4}
C {ipin.sym} -300 0 0 0 {name=p6 lab=trim3}
C {ipin.sym} -300 40 0 0 {name=p7 lab=trim2}
C {ipin.sym} -300 80 0 0 {name=p8 lab=trim1}
C {ipin.sym} -300 120 0 0 {name=p9 lab=trim0}
C {ipin.sym} -300 160 0 0 {name=p15 lab=range}
C {opin.sym} 300 -200 0 0 {name=p10 lab=outp}
C {opin.sym} 300 -160 0 0 {name=p11 lab=outn}
C {opin.sym} 300 -120 0 0 {name=p12 lab=vcm}
C {iopin.sym} -300 -340 0 1 {name=p13 lab=vdd}
C {iopin.sym} -300 400 0 1 {name=p14 lab=vss}
