* vectors for the wake-up bands, saved again after every reset
save v(outp) v(outn) v(vcm) i(vdd) @n.xdut.xladder.xgin1.xmg6a.nsg13_hv_nmos[ids]
+ @n.xdut.xladder.xgin1.xm2a.nsg13_hv_nmos[ids] @n.xdut.xbias.xm0.nsg13_hv_nmos[ids] @n.xdut.xbias.xm4r.nsg13_hv_pmos[ids]
