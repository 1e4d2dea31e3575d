* gm_cell headroom at the signal peak
.include ../spice/ladder.spice
.include ../spice/novagm.spice
.include fixture.spice
.include twins.spice

* drive the macro for the trim search
ven en_src 0 {vdd}
iref0 0 iref dc 2u
vsp inp_src vcm dc 0 ac 0.5
vsn inn_src vcm dc 0 ac -0.5

* bias the lone cell on its own, from the macro's trim and enable pins
iref_cell 0 cell_iref dc 2u
rref_cell cell_iref 0 100meg
cref_cell cell_iref 0 1p
xcell_bias cell_iref en cell_vcm cell_vd2 cell_vtn cell_vbp cell_vbpc cell_vbf vdd vss cell_vtr cell_enb bias_core
xcell_dac trim4 trim3 trim2 trim1 trim0 en cell_vd2 cell_vbf vdd vss cell_vcm trim_dac
ccell_vcm cell_vcm 0 20p

* lone cell at the peak of a 1 Vpp input
* Only the output difference is forced, by a floating source, so the cell's
* own CMFB sets the output common mode as it does in the ladder. polarity=-1
* drives the inputs against the outputs, as in the cells that close a node on
* itself.
.param polarity=1
vcell_inp cell_inp cell_vcm dc {0.25*polarity}
vcell_inn cell_inn cell_vcm dc {-0.25*polarity}
vcell_out cell_outp cell_outn dc 0.58
xcell cell_inp cell_inn cell_outp cell_outn cell_vd2 cell_vtn cell_vbp cell_vbpc cell_vbf cell_vcm vdd vss
+ cell_cmfb cell_cmfb cell_boost_a cell_boost_a cell_boost_b cell_boost_b cell_vtr en cell_enb gm_cell

* The twins xtwin_* are placed by the headroom command, sized from the netlist
* under test, because the extraction draws some devices as several parts.

.control
.include findcode.ctl

set label = trimmed
foreach value $trimcode 31
  foreach sense 1 -1
    * solve the operating point at this code and polarity
    alterparam code = $value
    alterparam polarity = $sense
    reset
    op

    * write the twins' probes, one file per case
    if $sense > 0
      set file = headroom_{$label}_forward.txt
    else
      set file = headroom_{$label}_reverse.txt
    end
    let code_value = $value
    print code_value i(vcell_out) v(cell_vcm) v(cell_outp) v(cell_outn) > $file
    print @n.xtwin_m4a.xdevice.nsg13_hv_pmos[vds] @n.xtwin_m4a.xdevice.nsg13_hv_pmos[vdss] @n.xtwin_m4a.xdevice.nsg13_hv_pmos[vgt] @n.xtwin_m4a.xdevice.nsg13_hv_pmos[ids] >> $file
    print @n.xtwin_m4b.xdevice.nsg13_hv_pmos[vds] @n.xtwin_m4b.xdevice.nsg13_hv_pmos[vdss] @n.xtwin_m4b.xdevice.nsg13_hv_pmos[vgt] @n.xtwin_m4b.xdevice.nsg13_hv_pmos[ids] >> $file
    print @n.xtwin_m3a.xdevice.nsg13_hv_pmos[vds] @n.xtwin_m3a.xdevice.nsg13_hv_pmos[vdss] @n.xtwin_m3a.xdevice.nsg13_hv_pmos[vgt] @n.xtwin_m3a.xdevice.nsg13_hv_pmos[ids] >> $file
    print @n.xtwin_m3b.xdevice.nsg13_hv_pmos[vds] @n.xtwin_m3b.xdevice.nsg13_hv_pmos[vdss] @n.xtwin_m3b.xdevice.nsg13_hv_pmos[vgt] @n.xtwin_m3b.xdevice.nsg13_hv_pmos[ids] >> $file
    print @n.xtwin_m1a.xdevice.nsg13_hv_nmos[vds] @n.xtwin_m1a.xdevice.nsg13_hv_nmos[vdss] @n.xtwin_m1a.xdevice.nsg13_hv_nmos[vgt] @n.xtwin_m1a.xdevice.nsg13_hv_nmos[ids] >> $file
    print @n.xtwin_m1b.xdevice.nsg13_hv_nmos[vds] @n.xtwin_m1b.xdevice.nsg13_hv_nmos[vdss] @n.xtwin_m1b.xdevice.nsg13_hv_nmos[vgt] @n.xtwin_m1b.xdevice.nsg13_hv_nmos[ids] >> $file
    print @n.xtwin_m2a.xdevice.nsg13_hv_nmos[vds] @n.xtwin_m2a.xdevice.nsg13_hv_nmos[vdss] @n.xtwin_m2a.xdevice.nsg13_hv_nmos[vgt] @n.xtwin_m2a.xdevice.nsg13_hv_nmos[ids] >> $file
    print @n.xtwin_m2b.xdevice.nsg13_hv_nmos[vds] @n.xtwin_m2b.xdevice.nsg13_hv_nmos[vdss] @n.xtwin_m2b.xdevice.nsg13_hv_nmos[vgt] @n.xtwin_m2b.xdevice.nsg13_hv_nmos[ids] >> $file
    print @n.xtwin_mg6.xdevice.nsg13_hv_nmos[vds] @n.xtwin_mg6.xdevice.nsg13_hv_nmos[vdss] @n.xtwin_mg6.xdevice.nsg13_hv_nmos[vgt] @n.xtwin_mg6.xdevice.nsg13_hv_nmos[ids] >> $file
  end
  set label = code31
end
.endc
