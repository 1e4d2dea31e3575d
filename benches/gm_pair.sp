* gm_cell transconductance of two cells on one bias
.include bias_fixture.spice

* two cells, inputs around vcm, outputs held at vcm by sources that read the current
vip inp vcm dc 0 ac 0.5
vin inn vcm dc 0 ac -0.5
vopa outpa vcmo dc 0
vona outna vcmo dc 0
vopb outpb vcmo dc 0
vonb outnb vcmo dc 0

* hold the outputs from a buffered copy of vcm, because with the CM loop open the
* cell's CM current would otherwise flow into the vcm followers and move vcm
evcmo vcmo 0 vcm 0 1
xcella inp inn outpa outna vd2 vtn vbp vbpc vbf vcm vdd vss cma cma baa baa bba bba vtr en enb gm_cell
xcellb inp inn outpb outnb vd2 vtn vbp vbpc vbf vcm vdd vss cmb cmb bab bab bbb bbb vtr en enb gm_cell

.control
foreach value 0 16
  alterparam code = $value
  reset
  ac lin 1 1k 1k
  let gm_a = real(i(vopa)) * 1e6
  let gm_b = real(i(vopb)) * 1e6
  let mismatch = (gm_a / gm_b - 1) * 100
  echo "gm_a_us_code$value = $&gm_a"
  echo "gm_b_us_code$value = $&gm_b"
  echo "gm_mismatch_pct_code$value = $&mismatch"
end
.endc
