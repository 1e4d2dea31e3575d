v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [set novagm_root [file normalize [file dirname [abs_sym_path novagm.sym]]/..]]/spice/novagm.spice
.include $novagm_root/spice/ladder.spice
.include $novagm_root/build/xschem/gm_cell.spice
.include $novagm_root/build/xschem/bias_core.spice
.include $novagm_root/build/xschem/trim_dac.spice
.include $novagm_root/build/xschem/range_switch.spice
)"
}
V {}
S {}
E {}
B 5 -2.5 -282.5 2.5 -277.5 {name=vdd dir=inout}
B 5 -2.5 277.5 2.5 282.5 {name=vss dir=inout}
B 5 -202.5 -202.5 -197.5 -197.5 {name=inp dir=in}
B 5 -202.5 -162.5 -197.5 -157.5 {name=inn dir=in}
B 5 197.5 -202.5 202.5 -197.5 {name=outp dir=out}
B 5 197.5 -162.5 202.5 -157.5 {name=outn dir=out}
B 5 197.5 -122.5 202.5 -117.5 {name=vcm dir=out}
B 5 -202.5 -122.5 -197.5 -117.5 {name=iref dir=in}
B 5 -202.5 -82.5 -197.5 -77.5 {name=en dir=in}
B 5 -202.5 -42.5 -197.5 -37.5 {name=trim4 dir=in}
B 5 -202.5 -2.5 -197.5 2.5 {name=trim3 dir=in}
B 5 -202.5 37.5 -197.5 42.5 {name=trim2 dir=in}
B 5 -202.5 77.5 -197.5 82.5 {name=trim1 dir=in}
B 5 -202.5 117.5 -197.5 122.5 {name=trim0 dir=in}
B 5 -202.5 157.5 -197.5 162.5 {name=range dir=in}
L 4 -160 -240 160 -240 {}
L 4 160 -240 160 240 {}
L 4 160 240 -160 240 {}
L 4 -160 240 -160 -240 {}
L 4 0 -280 0 -240 {}
T {vdd} 6 -236 0 0 0.2 0.2 {}
L 4 0 280 0 240 {}
T {vss} 6 224 0 0 0.2 0.2 {}
L 4 -200 -200 -160 -200 {}
T {inp} -150 -206 0 0 0.2 0.2 {}
L 4 -200 -160 -160 -160 {}
T {inn} -150 -166 0 0 0.2 0.2 {}
L 4 160 -200 200 -200 {}
T {outp} 150 -206 0 1 0.2 0.2 {}
L 4 160 -160 200 -160 {}
T {outn} 150 -166 0 1 0.2 0.2 {}
L 4 160 -120 200 -120 {}
T {vcm} 150 -126 0 1 0.2 0.2 {}
L 4 -200 -120 -160 -120 {}
T {iref} -150 -126 0 0 0.2 0.2 {}
L 4 -200 -80 -160 -80 {}
T {en} -150 -86 0 0 0.2 0.2 {}
L 4 -200 -40 -160 -40 {}
T {trim4} -150 -46 0 0 0.2 0.2 {}
L 4 -200 0 -160 0 {}
T {trim3} -150 -6 0 0 0.2 0.2 {}
L 4 -200 40 -160 40 {}
T {trim2} -150 34 0 0 0.2 0.2 {}
L 4 -200 80 -160 80 {}
T {trim1} -150 74 0 0 0.2 0.2 {}
L 4 -200 120 -160 120 {}
T {trim0} -150 114 0 0 0.2 0.2 {}
L 4 -200 160 -160 160 {}
T {range} -150 154 0 0 0.2 0.2 {}
T {@symname} -60 -20 0 0 0.3 0.3 {}
T {@name} 165 -270 0 0 0.2 0.2 {}
T {Netlisting includes spice/novagm.spice, spice/ladder.spice
and build/xschem/gm_cell.spice, bias_core.spice, trim_dac.spice and
range_switch.spice
of the novagm repository. Run make netlists there first, and put
its xschem folder on XSCHEM_LIBRARY_PATH. The testbench must load
the SG13G2 corner libraries for HV MOS, resistors and capacitors.} 20 290 0 0 0.2 0.2 {}
