* twins of a lone PMOS and NMOS
.lib cornerMOShv.lib mos_tt
.include ../../benches/twins.spice

* devices inside a cell, so that their drain and gate nets are internal
.subckt lone pdrain_pin pgate_pin ndrain_pin ngate_pin supply
vpdrain pdrain_pin pdrain 0
vpgate pgate_pin pgate 0
vndrain ndrain_pin ndrain 0
vngate ngate_pin ngate 0
xpmos pdrain pgate supply supply sg13_hv_pmos w=8u l=2u ng=1 m=1 as=4.8p ad=4.8p ps=17.2u pd=17.2u
xnmos ndrain ngate 0 0 sg13_hv_nmos w=1.2u l=20u ng=1 m=1 as=0.72p ad=0.72p ps=3.6u pd=3.6u
.ends lone

* bias, |vgs| and |vds| alike for both devices
.param bias_gs=1 bias_ds=1
vsupply supply 0 3.3
vpgate pgate_pin 0 {3.3-bias_gs}
vpdrain pdrain_pin 0 {3.3-bias_ds}
vngate ngate_pin 0 {bias_gs}
vndrain ndrain_pin 0 {bias_ds}
xlone pdrain_pin pgate_pin ndrain_pin ngate_pin supply lone

* twins on the cell's internal nets
xtwin_p xlone.pdrain xlone.pgate supply supply twin_pmos w=8u l=2u
xtwin_n xlone.ndrain xlone.ngate 0 0 twin_nmos w=1.2u l=20u

.control
foreach gs 0.8 1.0 1.4
  foreach ds 0.05 0.2 1.0 2.0
    alterparam bias_gs = $gs
    alterparam bias_ds = $ds
    reset
    op
    set file = twin_{$gs}_{$ds}.txt
    print @n.xlone.xpmos.nsg13_hv_pmos[vds] @n.xlone.xpmos.nsg13_hv_pmos[vdss] @n.xlone.xpmos.nsg13_hv_pmos[vgt] @n.xlone.xpmos.nsg13_hv_pmos[ids] > $file
    print @n.xtwin_p.xdevice.nsg13_hv_pmos[vds] @n.xtwin_p.xdevice.nsg13_hv_pmos[vdss] @n.xtwin_p.xdevice.nsg13_hv_pmos[vgt] @n.xtwin_p.xdevice.nsg13_hv_pmos[ids] >> $file
    print @n.xlone.xnmos.nsg13_hv_nmos[vds] @n.xlone.xnmos.nsg13_hv_nmos[vdss] @n.xlone.xnmos.nsg13_hv_nmos[vgt] @n.xlone.xnmos.nsg13_hv_nmos[ids] >> $file
    print @n.xtwin_n.xdevice.nsg13_hv_nmos[vds] @n.xtwin_n.xdevice.nsg13_hv_nmos[vdss] @n.xtwin_n.xdevice.nsg13_hv_nmos[vgt] @n.xtwin_n.xdevice.nsg13_hv_nmos[ids] >> $file
  end
end
.endc
.end
