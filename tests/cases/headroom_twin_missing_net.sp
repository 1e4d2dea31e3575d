* twin on a net that the cell does not have
.lib cornerMOShv.lib mos_tt
.include ../../benches/twins.spice

* device inside a cell, its drain net named pdrain
.subckt lone pdrain_pin pgate_pin supply
vpdrain pdrain_pin pdrain 0
vpgate pgate_pin pgate 0
xpmos pdrain pgate supply supply sg13_hv_pmos w=8u l=2u ng=1 m=1 as=4.8p ad=4.8p ps=17.2u pd=17.2u
.ends lone

vsupply supply 0 3.3
vpgate pgate_pin 0 2.3
vpdrain pdrain_pin 0 2.3
xlone pdrain_pin pgate_pin supply lone

* the twin's drain is sensed from a misspelled net
xtwin_p xlone.pdrian xlone.pgate supply supply twin_pmos w=8u l=2u

.control
op
print @n.xtwin_p.xdevice.nsg13_hv_pmos[vds] @n.xtwin_p.xdevice.nsg13_hv_pmos[vdss] > twin_missing_net.txt
.endc
.end
