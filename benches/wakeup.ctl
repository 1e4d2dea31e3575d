* wake-up time: last exit from each band after en

let cm_error = abs((v(outp) + v(outn)) / 2 - ($cm_high))
let vcm_error = abs(v(vcm) - ($vcm_high))
let tail_error = abs(@n.xdut.xladder.xgin1.xmg6a.nsg13_hv_nmos[ids] / ($tail_high) - 1)
let id2_error = abs(@n.xdut.xladder.xgin1.xm2a.nsg13_hv_nmos[ids] / ($id2_high) - 1)
let id0_error = abs(@n.xdut.xbias.xm0.nsg13_hv_nmos[ids] / ($id0_high) - 1)
let replica_error = abs(@n.xdut.xbias.xm4r.nsg13_hv_pmos[ids] / ($replica_high) - 1)
meas tran t_cm when cm_error=10m cross=last
meas tran t_vcm when vcm_error=10m cross=last
meas tran t_tail when tail_error=0.02 cross=last
meas tran t_id2 when id2_error=0.02 cross=last
meas tran t_id0 when id0_error=0.02 cross=last
meas tran t_replica when replica_error=0.02 cross=last
let t_last = max(max(max(t_cm, t_vcm), max(t_tail, t_id2)), max(t_id0, t_replica))
let t_wake_us = (t_last - $enable_time) * 1e6
echo "t_wake_us = $&t_wake_us"
