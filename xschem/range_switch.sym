v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 157.5 -42.5 162.5 -37.5 {name=p dir=inout}
B 5 157.5 37.5 162.5 42.5 {name=n dir=inout}
B 5 -162.5 -42.5 -157.5 -37.5 {name=range dir=in}
B 5 -162.5 -2.5 -157.5 2.5 {name=vcm dir=in}
B 5 -162.5 37.5 -157.5 42.5 {name=en dir=in}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
L 4 -120 -100 120 -100 {}
L 4 120 -100 120 100 {}
L 4 120 100 -120 100 {}
L 4 -120 100 -120 -100 {}
L 4 120 -40 160 -40 {}
T {p} 110 -46 0 1 0.2 0.2 {}
L 4 120 40 160 40 {}
T {n} 110 34 0 1 0.2 0.2 {}
L 4 -160 -40 -120 -40 {}
T {range} -110 -46 0 0 0.2 0.2 {}
L 4 -160 0 -120 0 {}
T {vcm} -110 -6 0 0 0.2 0.2 {}
L 4 -160 40 -120 40 {}
T {en} -110 34 0 0 0.2 0.2 {}
L 4 0 -140 0 -100 {}
T {vdd} 6 -96 0 0 0.2 0.2 {}
L 4 0 140 0 100 {}
T {vss} 6 84 0 0 0.2 0.2 {}
T {@symname} -50 -70 0 0 0.3 0.3 {}
T {@name} 125 -130 0 0 0.2 0.2 {}
