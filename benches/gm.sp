* gm_cell transconductance and DC gain with bias_core
.include bias_fixture.spice

* one cell, inputs around vcm, outputs held at vcm by sources that read the current
vip inp vcm dc 0 ac {0.5*drive_in}
vin inn vcm dc 0 ac {-0.5*drive_in}
vop outp vcmo dc 0 ac {0.5*drive_out}
von outn vcmo dc 0 ac {-0.5*drive_out}

* hold the outputs from a buffered copy of vcm, because with the CM loop open the
* cell's CM current would otherwise flow into the vcm followers and move vcm
evcmo vcmo 0 vcm 0 1
.param drive_in=1 drive_out=0
xcell inp inn outp outn vd2 vtn vbp vbpc vbf vcm vdd vss cm cm ba ba bb bb vtr en enb gm_cell

.control
foreach value 0 16 31
  * transconductance: short-circuit output current per differential input volt
  alterparam code = $value
  alterparam drive_in = 1
  alterparam drive_out = 0
  reset
  ac lin 1 1k 1k
  let gm_us = real(i(vop)) * 1e6
  set gm = "$&gm_us"
  echo "gm_us_code$value = $gm"

  * output conductance: inputs still, outputs driven differentially
  alterparam drive_in = 0
  alterparam drive_out = 1
  reset
  ac lin 1 1k 1k
  let gout = -real(i(vop))
  let adc_db = db($gm * 1e-6 / gout)
  echo "adc_db_code$value = $&adc_db"

  * operating point of the bias
  op
  let isupply = -i(vdd) * 1e6
  let vcm_v = v(vcm)
  let vd2_v = v(vd2)
  echo "isupply_ua_code$value = $&isupply"
  echo "vcm_v_code$value = $&vcm_v"
  echo "vd2_v_code$value = $&vd2_v"
end
.endc
