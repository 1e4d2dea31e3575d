* references with en held high: bias_core currents, supply current, common modes and gm_cell nets
op
let id0 = @n.xdut.xbias.xm0.nsg13_hv_nmos[ids]
let replica = @n.xdut.xbias.xm4r.nsg13_hv_pmos[ids]
let supply = i(vdd)
let cm = (v(outp) + v(outn)) / 2
let cm1 = (v(xdut.xladder.n1p) + v(xdut.xladder.n1n)) / 2
let cm2 = (v(xdut.xladder.n2p) + v(xdut.xladder.n2n)) / 2
let vcm_level = v(vcm)
set id0_high = "$&id0"
set replica_high = "$&replica"
set supply_high = "$&supply"
set cm_high = "$&cm"
set cm1_high = "$&cm1"
set cm2_high = "$&cm2"
set vcm_high = "$&vcm_level"
let tail = v(xdut.xladder.xgin1.tail)
set tail_high = "$&tail"
let vd2a = v(xdut.xladder.xgin1.vd2a)
set vd2a_high = "$&vd2a"
let vd2b = v(xdut.xladder.xgin1.vd2b)
set vd2b_high = "$&vd2b"
let c4a = v(xdut.xladder.xgin1.c4a)
set c4a_high = "$&c4a"
let c4b = v(xdut.xladder.xgin1.c4b)
set c4b_high = "$&c4b"
let bta = v(xdut.xladder.xgin1.bta)
set bta_high = "$&bta"
let btb = v(xdut.xladder.xgin1.btb)
set btb_high = "$&btb"
let cmr = v(xdut.xladder.xgin1.cmr)
set cmr_high = "$&cmr"
let vdl = v(xdut.xladder.xgin1.vdl)
set vdl_high = "$&vdl"

* net bands: the shift of each net when every bias current is 2 % higher
alterparam iref_scale = 1.02
reset
op
let tail_band = abs(v(xdut.xladder.xgin1.tail) - ($tail_high))
set tail_band = "$&tail_band"
let tail_band_mv = tail_band * 1e3
echo "tail_band_mv = $&tail_band_mv"
let vd2a_band = abs(v(xdut.xladder.xgin1.vd2a) - ($vd2a_high))
set vd2a_band = "$&vd2a_band"
let vd2a_band_mv = vd2a_band * 1e3
echo "vd2a_band_mv = $&vd2a_band_mv"
let vd2b_band = abs(v(xdut.xladder.xgin1.vd2b) - ($vd2b_high))
set vd2b_band = "$&vd2b_band"
let vd2b_band_mv = vd2b_band * 1e3
echo "vd2b_band_mv = $&vd2b_band_mv"
let c4a_band = abs(v(xdut.xladder.xgin1.c4a) - ($c4a_high))
set c4a_band = "$&c4a_band"
let c4a_band_mv = c4a_band * 1e3
echo "c4a_band_mv = $&c4a_band_mv"
let c4b_band = abs(v(xdut.xladder.xgin1.c4b) - ($c4b_high))
set c4b_band = "$&c4b_band"
let c4b_band_mv = c4b_band * 1e3
echo "c4b_band_mv = $&c4b_band_mv"
let bta_band = abs(v(xdut.xladder.xgin1.bta) - ($bta_high))
set bta_band = "$&bta_band"
let bta_band_mv = bta_band * 1e3
echo "bta_band_mv = $&bta_band_mv"
let btb_band = abs(v(xdut.xladder.xgin1.btb) - ($btb_high))
set btb_band = "$&btb_band"
let btb_band_mv = btb_band * 1e3
echo "btb_band_mv = $&btb_band_mv"
let cmr_band = abs(v(xdut.xladder.xgin1.cmr) - ($cmr_high))
set cmr_band = "$&cmr_band"
let cmr_band_mv = cmr_band * 1e3
echo "cmr_band_mv = $&cmr_band_mv"
let vdl_band = abs(v(xdut.xladder.xgin1.vdl) - ($vdl_high))
set vdl_band = "$&vdl_band"
let vdl_band_mv = vdl_band * 1e3
echo "vdl_band_mv = $&vdl_band_mv"
alterparam iref_scale = 1
reset
