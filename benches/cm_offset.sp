* gm_cell output common mode and the input-CM sensitivity of Gm
.include bias_fixture.spice

* termination cell, as in the ladder: each output drives the opposite input, the CM loop closed
xterm tinn tinp tinp tinn vd2 vtn vbp vbpc vbf vcm vdd vss tcm tcm tba tba tbb tbb vtr en enb gm_cell

* held cell: inputs at vcm plus a CM step, outputs held from a buffered copy of vcm
.param dcm=0
vhip hinp vcm dc {dcm} ac 0.5
vhin hinn vcm dc {dcm} ac -0.5
vhop houtp vcmo dc 0
vhon houtn vcmo dc 0
evcmo vcmo 0 vcm 0 1
xheld hinp hinn houtp houtn vd2 vtn vbp vbpc vbf vcm vdd vss hcm hcm hba hba hbb hbb vtr en enb gm_cell

.control
* offset of the closed CM loop
op
let cm_offset_mv = ((v(tinp) + v(tinn)) / 2 - v(vcm)) * 1e3
let sense_offset_mv = (v(xterm.cms) - v(xterm.cmr)) * 1e3
echo "cm_offset_mv = $&cm_offset_mv"
echo "sense_offset_mv = $&sense_offset_mv"

* Gm at the input common mode of vcm, and 30 and 70 mV above it
ac lin 1 1k 1k
let gm_us = real(i(vhop)) * 1e6
set gm0 = "$&gm_us"
echo "gm_us = $gm0"
foreach step 30 70
  alterparam dcm = {$step * 1e-3}
  reset
  ac lin 1 1k 1k
  let shift_pct = (real(i(vhop)) * 1e6 / $gm0 - 1) * 100
  echo "gm_shift_pct_$step = $&shift_pct"
end
.endc
