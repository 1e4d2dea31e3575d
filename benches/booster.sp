* gm_cell booster loop gain
.include bias_fixture.spice

* one cell on the node 1 share, booster A opened at M1A's gate
.param probe_v=1 probe_i=0
xcell vcm vcm outp outn vd2 vtn vbp vbpc vbf vcm vdd vss cm cm boost_out load1 bb bb vtr gm_cell
cp outp 0 31f
cn outn 0 31f
cf outp outn 5.3p

* Tian probe
vprobe1 load1 boost_out dc 0 ac {probe_v}
iprobe1 0 load1 dc 0 ac {probe_i}

.control
set node = 1
foreach value 0 31
  * voltage, then current injection
  alterparam code = $value
  alterparam probe_v = 1
  alterparam probe_i = 0
  reset
  ac dec 20 1k 1g
  set voltage_run = $curplot
  alterparam probe_v = 0
  alterparam probe_i = 1
  reset
  ac dec 20 1k 1g
  set current_run = $curplot
  .include loopgain.ctl
  echo "code $value: phase margin $&pm"
end
.endc
