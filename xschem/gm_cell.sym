v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -202.5 -262.5 -197.5 -257.5 {name=inp dir=in}
B 5 -202.5 -222.5 -197.5 -217.5 {name=inn dir=in}
B 5 197.5 -262.5 202.5 -257.5 {name=outp dir=out}
B 5 197.5 -222.5 202.5 -217.5 {name=outn dir=out}
B 5 -202.5 -182.5 -197.5 -177.5 {name=vd2 dir=in}
B 5 -202.5 -142.5 -197.5 -137.5 {name=vtn dir=in}
B 5 -202.5 -102.5 -197.5 -97.5 {name=vbp dir=in}
B 5 -202.5 -62.5 -197.5 -57.5 {name=vbpc dir=in}
B 5 -202.5 -22.5 -197.5 -17.5 {name=vbf dir=in}
B 5 -202.5 17.5 -197.5 22.5 {name=vcm dir=in}
B 5 -2.5 -342.5 2.5 -337.5 {name=vdd dir=inout}
B 5 -2.5 337.5 2.5 342.5 {name=vss dir=inout}
B 5 197.5 -182.5 202.5 -177.5 {name=cmfb_out dir=out}
B 5 -202.5 177.5 -197.5 182.5 {name=cmfb_in dir=in}
B 5 197.5 -142.5 202.5 -137.5 {name=boost_a_out dir=out}
B 5 -202.5 217.5 -197.5 222.5 {name=boost_a_in dir=in}
B 5 197.5 -102.5 202.5 -97.5 {name=boost_b_out dir=out}
B 5 -202.5 257.5 -197.5 262.5 {name=boost_b_in dir=in}
B 5 -202.5 57.5 -197.5 62.5 {name=vtr dir=in}
B 5 -202.5 97.5 -197.5 102.5 {name=en dir=in}
B 5 -202.5 137.5 -197.5 142.5 {name=enb dir=in}
L 4 -160 -300 160 -300 {}
L 4 160 -300 160 300 {}
L 4 160 300 -160 300 {}
L 4 -160 300 -160 -300 {}
L 4 -200 -260 -160 -260 {}
T {inp} -150 -266 0 0 0.2 0.2 {}
L 4 -200 -220 -160 -220 {}
T {inn} -150 -226 0 0 0.2 0.2 {}
L 4 160 -260 200 -260 {}
T {outp} 150 -266 0 1 0.2 0.2 {}
L 4 160 -220 200 -220 {}
T {outn} 150 -226 0 1 0.2 0.2 {}
L 4 -200 -180 -160 -180 {}
T {vd2} -150 -186 0 0 0.2 0.2 {}
L 4 -200 -140 -160 -140 {}
T {vtn} -150 -146 0 0 0.2 0.2 {}
L 4 -200 -100 -160 -100 {}
T {vbp} -150 -106 0 0 0.2 0.2 {}
L 4 -200 -60 -160 -60 {}
T {vbpc} -150 -66 0 0 0.2 0.2 {}
L 4 -200 -20 -160 -20 {}
T {vbf} -150 -26 0 0 0.2 0.2 {}
L 4 -200 20 -160 20 {}
T {vcm} -150 14 0 0 0.2 0.2 {}
L 4 0 -340 0 -300 {}
T {vdd} 6 -296 0 0 0.2 0.2 {}
L 4 0 340 0 300 {}
T {vss} 6 284 0 0 0.2 0.2 {}
L 4 160 -180 200 -180 {}
T {cmfb_out} 150 -186 0 1 0.2 0.2 {}
L 4 -200 180 -160 180 {}
T {cmfb_in} -150 174 0 0 0.2 0.2 {}
L 4 160 -140 200 -140 {}
T {boost_a_out} 150 -146 0 1 0.2 0.2 {}
L 4 -200 220 -160 220 {}
T {boost_a_in} -150 214 0 0 0.2 0.2 {}
L 4 160 -100 200 -100 {}
T {boost_b_out} 150 -106 0 1 0.2 0.2 {}
L 4 -200 260 -160 260 {}
T {boost_b_in} -150 254 0 0 0.2 0.2 {}
L 4 -200 60 -160 60 {}
T {vtr} -150 54 0 0 0.2 0.2 {}
L 4 -200 100 -160 100 {}
T {en} -150 94 0 0 0.2 0.2 {}
L 4 -200 140 -160 140 {}
T {enb} -150 134 0 0 0.2 0.2 {}
T {@symname} -60 -20 0 0 0.3 0.3 {}
T {@name} 165 -330 0 0 0.2 0.2 {}
