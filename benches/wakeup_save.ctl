* vectors for the wake-up bands, saved again after every reset
save v(outp) v(outn) v(vcm) i(vdd) v(xdut.xladder.n1p) v(xdut.xladder.n1n) v(xdut.xladder.n2p) v(xdut.xladder.n2n)
+ v(xdut.xladder.xgin1.tail) v(xdut.xladder.xgin1.vd2a) v(xdut.xladder.xgin1.vd2b) v(xdut.xladder.xgin1.c4a) v(xdut.xladder.xgin1.c4b) v(xdut.xladder.xgin1.bta) v(xdut.xladder.xgin1.btb) v(xdut.xladder.xgin1.cmr) v(xdut.xladder.xgin1.vdl)
+ @n.xdut.xbias.xm0.nsg13_hv_nmos[ids] @n.xdut.xbias.xm4r.nsg13_hv_pmos[ids]
