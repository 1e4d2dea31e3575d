* novagm fc against supply
.include ../spice/ladder.spice
.include ../spice/novagm.spice
.include fixture.spice

* enabled, reference on, differential AC input
ven en_src 0 {vdd}
iref0 0 iref dc 2u
vsp inp_src vcm dc 0 ac 0.5
vsn inn_src vcm dc 0 ac -0.5

.control
* hold code 16 and step the supply in one session, so that a mismatch sample holds for both
alterparam code = 16
foreach supply 3.0 3.6
  alterparam vdd = $supply
  reset
  save v(vdd) v(vcm) v(outp) v(outn)

  * common modes of the bias and the output
  op
  let supply_v = v(vdd)
  let vcm_mv = 1000 * v(vcm)
  let ocm_mv = 500 * (v(outp) + v(outn))
  set vcm$supply = "$&vcm_mv"
  set ocm$supply = "$&ocm_mv"
  echo "supply $&supply_v V: vcm $&vcm_mv mV, output common mode $&ocm_mv mV"

  * fc at 3 dB below the 2 kHz gain
  ac dec 200 2k 50k
  let gain = db(v(outp) - v(outn))
  meas ac ref find gain at=2k
  let target = ref - 3.01
  meas ac fc when gain=$&target fall=1
  let fc_khz = fc / 1000
  set fc$supply = "$&fc_khz"
  destroy all
end

echo "fc_3v0_khz = $fc3.0"
echo "fc_3v6_khz = $fc3.6"
let shift = 100 * ($fc3.6 / $fc3.0 - 1)
let vcm_shift = $vcm3.6 - $vcm3.0
let ocm_shift = $ocm3.6 - $ocm3.0
echo "fc_supply_pct = $&shift"
echo "vcm_shift_mv = $&vcm_shift"
echo "ocm_shift_mv = $&ocm_shift"
.endc
