* gm_cell VD2 swing under a 1 Vpp input
.include bias_fixture.spice

* 0.25 V peak per side at 2 kHz, outputs held at vcm
vip inp vcm dc 0 sin(0 0.25 2k)
vin inn vcm dc 0 sin(0 -0.25 2k)
vop outp vcm dc 0
von outn vcm dc 0
xcell inp inn outp outn vd2 vtn vbp vbpc vbf vcm vdd vss cm cm ba ba bb bb vtr gm_cell

.control
foreach value 0 16 31
  alterparam code = $value
  reset
  save v(xcell.vd2a) i(vop)
  tran 1u 1.25m 0 1u
  meas tran vd2_swing pp v(xcell.vd2a) from=0.25m to=1.25m
  meas tran iout_pp pp i(vop) from=0.25m to=1.25m
  let swing_mv = vd2_swing * 1000
  echo "code $value: vd2 swing $&swing_mv mVpp"
end
.endc
