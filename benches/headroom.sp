* gm_cell headroom at the signal peak
.include bias_fixture.spice

* one cell at the peak of a 1 Vpp input, outputs held at vcm +- 0.29 V
vip inp vcm dc 0.25
vin inn vcm dc -0.25
vop outp vcm dc 0.29
von outn vcm dc -0.29
xcell inp inn outp outn vd2 vtn vbp vbpc vbf vcm vdd vss cm cm ba ba bb bb vtr gm_cell

.control
foreach value 16 31
  alterparam code = $value
  reset
  op
  echo "code $value"

  * saturation margins, |vds| - |vdss|, and the triode margin of M2, vgt - vds
  let mg6 = @n.xcell.xmg6a.nsg13_hv_nmos[vds] - @n.xcell.xmg6a.nsg13_hv_nmos[vdss]
  let m1a = @n.xcell.xm1a.nsg13_hv_nmos[vds] - @n.xcell.xm1a.nsg13_hv_nmos[vdss]
  let m1b = @n.xcell.xm1b.nsg13_hv_nmos[vds] - @n.xcell.xm1b.nsg13_hv_nmos[vdss]
  let m3b = abs(@n.xcell.xm3b.nsg13_hv_pmos[vds]) - abs(@n.xcell.xm3b.nsg13_hv_pmos[vdss])
  let m4b = abs(@n.xcell.xm4b.nsg13_hv_pmos[vds]) - abs(@n.xcell.xm4b.nsg13_hv_pmos[vdss])
  let m2a = @n.xcell.xm2a.nsg13_hv_nmos[vgt] - @n.xcell.xm2a.nsg13_hv_nmos[vds]
  let m2b = @n.xcell.xm2b.nsg13_hv_nmos[vgt] - @n.xcell.xm2b.nsg13_hv_nmos[vds]
  echo "mg6_margin_v = $&mg6"
  echo "m1a_margin_v = $&m1a"
  echo "m1b_margin_v = $&m1b"
  echo "m3_high_side_margin_v = $&m3b"
  echo "m4_high_side_margin_v = $&m4b"
  echo "m2_high_input_triode_v = $&m2a"
  echo "m2_low_input_triode_v = $&m2b"
end
.endc
