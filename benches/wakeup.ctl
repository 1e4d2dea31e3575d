* wake-up errors of the filter

* Each error is in units of its band, as wakeup_bands.ctl expects.

* common modes and vcm within 10 mV
let cm_error = abs((v(outp) + v(outn)) / 2 - ($cm_high)) / 10m
let cm1_error = abs((v(xdut.xladder.n1p) + v(xdut.xladder.n1n)) / 2 - ($cm1_high)) / 10m
let cm2_error = abs((v(xdut.xladder.n2p) + v(xdut.xladder.n2n)) / 2 - ($cm2_high)) / 10m
let vcm_error = abs(v(vcm) - ($vcm_high)) / 10m

* bias_core currents and the supply current within 2 %
let id0_error = abs(@n.xdut.xbias.xm0.nsg13_hv_nmos[ids] / ($id0_high) - 1) / 0.02
let replica_error = abs(@n.xdut.xbias.xm4r.nsg13_hv_pmos[ids] / ($replica_high) - 1) / 0.02
let supply_error = abs(i(vdd) / ($supply_high) - 1) / 0.02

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

* time every band
set bands = ( cm cm1 cm2 vcm id0 replica supply tail vd2a vd2b c4a c4b bta btb cmr vdl )
.include wakeup_bands.ctl
