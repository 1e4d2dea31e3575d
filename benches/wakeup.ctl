* wake-up time: last exit from each band after en

* common modes and vcm within 10 mV
let cm_error = abs((v(outp) + v(outn)) / 2 - ($cm_high))
let cm1_error = abs((v(xdut.xladder.n1p) + v(xdut.xladder.n1n)) / 2 - ($cm1_high))
let cm2_error = abs((v(xdut.xladder.n2p) + v(xdut.xladder.n2n)) / 2 - ($cm2_high))
let vcm_error = abs(v(vcm) - ($vcm_high))
meas tran t_cm when cm_error=10m cross=last
meas tran t_cm1 when cm1_error=10m cross=last
meas tran t_cm2 when cm2_error=10m cross=last
meas tran t_vcm when vcm_error=10m cross=last

* bias_core currents and the supply current within 2 %
let id0_error = abs(@n.xdut.xbias.xm0.nsg13_hv_nmos[ids] / ($id0_high) - 1)
let replica_error = abs(@n.xdut.xbias.xm4r.nsg13_hv_pmos[ids] / ($replica_high) - 1)
let supply_error = abs(i(vdd) / ($supply_high) - 1)
meas tran t_id0 when id0_error=0.02 cross=last
meas tran t_replica when replica_error=0.02 cross=last
meas tran t_supply when supply_error=0.02 cross=last

* gm_cell nets within their 2 % bands
let tail_error = abs(v(xdut.xladder.xgin1.tail) - ($tail_high)) / ($tail_band)
let vd2a_error = abs(v(xdut.xladder.xgin1.vd2a) - ($vd2a_high)) / ($vd2a_band)
let vd2b_error = abs(v(xdut.xladder.xgin1.vd2b) - ($vd2b_high)) / ($vd2b_band)
let c4a_error = abs(v(xdut.xladder.xgin1.c4a) - ($c4a_high)) / ($c4a_band)
let c4b_error = abs(v(xdut.xladder.xgin1.c4b) - ($c4b_high)) / ($c4b_band)
let bta_error = abs(v(xdut.xladder.xgin1.bta) - ($bta_high)) / ($bta_band)
let btb_error = abs(v(xdut.xladder.xgin1.btb) - ($btb_high)) / ($btb_band)
let cmr_error = abs(v(xdut.xladder.xgin1.cmr) - ($cmr_high)) / ($cmr_band)
let vdl_error = abs(v(xdut.xladder.xgin1.vdl) - ($vdl_high)) / ($vdl_band)
meas tran t_tail when tail_error=1 cross=last
meas tran t_vd2a when vd2a_error=1 cross=last
meas tran t_vd2b when vd2b_error=1 cross=last
meas tran t_c4a when c4a_error=1 cross=last
meas tran t_c4b when c4b_error=1 cross=last
meas tran t_bta when bta_error=1 cross=last
meas tran t_btb when btb_error=1 cross=last
meas tran t_cmr when cmr_error=1 cross=last
meas tran t_vdl when vdl_error=1 cross=last

* latest exit
let t_last = max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(t_cm, t_cm1), t_cm2), t_vcm), t_id0), t_replica), t_supply), t_tail), t_vd2a), t_vd2b), t_c4a), t_c4b), t_bta), t_btb), t_cmr), t_vdl)
let t_wake_us = (t_last - $enable_time) * 1e6
echo "t_wake_us = $&t_wake_us"
if t_cm = t_last
  echo "last band to settle: cm"
end
if t_cm1 = t_last
  echo "last band to settle: cm1"
end
if t_cm2 = t_last
  echo "last band to settle: cm2"
end
if t_vcm = t_last
  echo "last band to settle: vcm"
end
if t_id0 = t_last
  echo "last band to settle: id0"
end
if t_replica = t_last
  echo "last band to settle: replica"
end
if t_supply = t_last
  echo "last band to settle: supply"
end
if t_tail = t_last
  echo "last band to settle: tail"
end
if t_vd2a = t_last
  echo "last band to settle: vd2a"
end
if t_vd2b = t_last
  echo "last band to settle: vd2b"
end
if t_c4a = t_last
  echo "last band to settle: c4a"
end
if t_c4b = t_last
  echo "last band to settle: c4b"
end
if t_bta = t_last
  echo "last band to settle: bta"
end
if t_btb = t_last
  echo "last band to settle: btb"
end
if t_cmr = t_last
  echo "last band to settle: cmr"
end
if t_vdl = t_last
  echo "last band to settle: vdl"
end
