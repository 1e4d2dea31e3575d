* gm_cell booster loop gain
.include bias_fixture.spice

* one cell on the node 1 share, booster A opened at M1A's gate
.param probe_v=1 probe_i=0
xcell vcm vcm outp outn vd2 vtn vbp vbpc vbf vcm vdd vss cm cm boost_out load1 bb bb vtr en enb gm_cell
cp outp 0 31f
cn outn 0 31f
cf outp outn 5.3p

* differential DC path of the node 1 share, as in the cmfb bench, so that the
* open cell has a DC operating point
rd outp outn 2.5meg

* Tian probe
vprobe1 load1 boost_out dc 0 ac {probe_v}
iprobe1 0 load1 dc 0 ac {probe_i}

.control
* The sweeps start at 1 mHz, below the loop's dominant pole, because margin.ctl
* judges the sign of the loop gain at the lowest frequency. reset drops the
* save list, so the probe pair is saved again after each one.
set node = 1
foreach value 0 31
  * voltage, then current injection
  alterparam code = $value
  alterparam probe_v = 1
  alterparam probe_i = 0
  reset
  save i(vprobe1) v(load1)
  ac dec 20 1m 1g
  set voltage_run = $curplot
  alterparam probe_v = 0
  alterparam probe_i = 1
  reset
  save i(vprobe1) v(load1)
  ac dec 20 1m 1g
  set current_run = $curplot
  set place = "code $value"
  .include loopgain.ctl
  destroy all
end

* worst margin over the codes
.include margin_report.ctl
.endc
