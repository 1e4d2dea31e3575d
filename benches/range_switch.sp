* range_switch series gate, off capacitance and plate discharge
.include bias_fixture.spice

* vcm from bias_core at code 16, copied so that neither the node sources nor the
* ties load it
evcm vcmo 0 vcm 0 1

* node pins around vcm, range through 1 k with a 10 ns edge at t_open
.param dvp=0 dvn=0 range_start=0 range_end=0 t_open=10u
vp p vcmo dc {dvp} ac 1
vn n vcmo dc {dvn}
vrange range_src 0 dc {range_start*vdd} pwl(0 {range_start*vdd} {t_open} {range_start*vdd} {t_open+10n} {range_end*vdd})
rrange range_src range 1k
xsw p n range vcmo en vdd vss range_switch

* on-resistance probes, 1 ohm while measuring and 1 Tohm otherwise
* The plate is held 10 mV below p. The pins cannot turn the NMOS half off while
* the PMOS half conducts, so the inner gate net rangeb is pulled to vss for the
* PMOS half alone.
.param rplate=1t rhold=1t
eplate plate_copy 0 p 0 1
vdrop plate_copy plate_src dc 10m
rplate plate_src xsw.platep {rplate}
rhold xsw.rangeb 0 {rhold}

.control
* vcm at this corner
op
let vcm_v = v(vcm)
echo "vcm_v = $&vcm_v"
destroy all

* whole gate, p over vcm +- 0.3 V
alterparam rplate = 1
reset
save v(p) v(xsw.platep) i(vp)
dc vp -0.3 0.3 0.02
let ron_kohm = (v(p) - v(xsw.platep)) / -i(vp) / 1000
let ron_gate_kohm = vecmax(ron_kohm)
echo "ron_gate_kohm = $&ron_gate_kohm"
destroy all

* PMOS half alone
alterparam rhold = 1
reset
save v(p) v(xsw.platep) i(vp)
dc vp -0.3 0.3 0.02
let ron_kohm = (v(p) - v(xsw.platep)) / -i(vp) / 1000
let ron_pmos_kohm = vecmax(ron_kohm)
echo "ron_pmos_kohm = $&ron_pmos_kohm"
destroy all

* off-state capacitance of p to ground, range high
alterparam rplate = 1t
alterparam rhold = 1t
alterparam range_start = 1
alterparam range_end = 1
reset
save i(vp)
ac lin 1 10k 10k
let c_off = -imag(i(vp)) / (2 * pi * 10k)
let c_off_ff = c_off * 1e15
echo "c_off_ff = $&c_off_ff"
destroy all

* plates charged to a node-2 peak of 0.58 V, then opened at t_open
alterparam range_start = 0
alterparam dvp = 0.29
alterparam dvn = -0.29
reset
save v(xsw.platep) v(xsw.platen) v(range)
tran 1u 1.02m 0 2u
let plate_diff = v(xsw.platep) - v(xsw.platen)
meas tran plate_before find plate_diff at=9u
meas tran plate_after find plate_diff at=1.01m
let plate_before_mv = plate_before * 1000
echo "plate_before_mv = $&plate_before_mv"

* the reading counts only if the closed gates charged the plates first
if plate_before > 0.55
  let plate_diff_mv = abs(plate_after) * 1000
  echo "plate_diff_mv = $&plate_diff_mv"
else
  echo "plates not charged before opening"
end
.endc
