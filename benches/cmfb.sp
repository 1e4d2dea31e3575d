* gm_cell common-mode loop gain on each node's share of its load
.include bias_fixture.spice

* one cell per ladder node, inputs at vcm, loaded by the node's share per cell
* node 1: five cells, four inputs and 60 fF of wire; node 2: three, two and 40 fF;
* node 3: two cells, two inputs, 30 fF and the 2 pF output load
.param probe_v1=0 probe_v2=0 probe_v3=0 probe_i1=0 probe_i2=0 probe_i3=0
xcell1 vcm vcm op1 on1 vd2 vtn vbp vbpc vbf vcm vdd vss cmo1 load1 bao1 bao1 bbo1 bbo1 vtr en enb gm_cell
xcell2 vcm vcm op2 on2 vd2 vtn vbp vbpc vbf vcm vdd vss cmo2 load2 bao2 bao2 bbo2 bbo2 vtr en enb gm_cell
xcell3 vcm vcm op3 on3 vd2 vtn vbp vbpc vbf vcm vdd vss cmo3 load3 bao3 bao3 bbo3 bbo3 vtr en enb gm_cell
cp1 op1 0 31f
cn1 on1 0 31f
cf1 op1 on1 5.3p
cp2 op2 0 29f
cn2 on2 0 29f
cf2 op2 on2 9.5p
cp3 op3 0 1.04p
cn3 on3 0 1.04p
cf3 op3 on3 6.4p

* differential DC path of each node, which the ladder's resistive cells give
* (Gm about 1 uS). Without it the open cells' differential output has only
* their output resistance, and the DC operating point does not converge. The
* loop sees none of it, because the two sides carry equal currents.
rd1 op1 on1 2.5meg
rd2 op2 on2 1.5meg
rd3 op3 on3 2meg

* Tian probes at the M4 gates, one node excited at a time
vprobe1 load1 cmo1 dc 0 ac {probe_v1}
iprobe1 0 load1 dc 0 ac {probe_i1}
vprobe2 load2 cmo2 dc 0 ac {probe_v2}
iprobe2 0 load2 dc 0 ac {probe_i2}
vprobe3 load3 cmo3 dc 0 ac {probe_v3}
iprobe3 0 load3 dc 0 ac {probe_i3}

.control
* The sweeps start at 1 mHz, below the loop's dominant pole, because margin.ctl
* judges the sign of the loop gain at the lowest frequency. reset drops the
* save list, so the probe pair is saved again after each one.
foreach value 0 31
  foreach node 1 2 3
    * voltage, then current injection
    alterparam code = $value
    alterparam probe_v$node = 1
    alterparam probe_i$node = 0
    reset
    save i(vprobe$node) v(load$node)
    ac dec 20 1m 1g
    set voltage_run = $curplot
    alterparam probe_v$node = 0
    alterparam probe_i$node = 1
    reset
    save i(vprobe$node) v(load$node)
    ac dec 20 1m 1g
    set current_run = $curplot
    set place = "node $node, code $value"
    .include loopgain.ctl
    alterparam probe_i$node = 0
    destroy all
  end
end

* worst margin over nodes and codes
.include margin_report.ctl
.endc
