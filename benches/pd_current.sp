* novagm power-down current against the range pin level
.include ../spice/ladder.spice
.include ../spice/novagm.spice
.include fixture.spice

* Sparse 1.3 as in the wake-up bench, whose power-down operating point at
* ss_cold needs ngspice's transient fallback with KLU
.option sparse

* en low and the reference off throughout, range held at range*vdd by the fixture
ven en_src 0 dc 0
iref0 0 iref dc 0
vsp inp_src vcm dc 0
vsn inn_src vcm dc 0

.control
* supply current over 200 us, read where its last two quarters agree
* Below 1 pA, ngspice's current tolerance, a change of 1 % is numerical noise,
* so a change under 1 pA also counts as settled (the slow corners read 0.6 pA).
save i(vdd) v(range)
tran 1u 200u 0 5u
meas tran range_v avg v(range) from=100u to=200u
meas tran ipd_early avg i(vdd) from=100u to=150u
meas tran ipd_late avg i(vdd) from=150u to=200u
let ipd_drift_pct = abs(ipd_late / ipd_early - 1) * 100
let ipd_drift_pa = abs(ipd_late - ipd_early) * 1e12
echo "ipd_drift_pct = $&ipd_drift_pct"
if ipd_drift_pct < 1 | ipd_drift_pa < 1
  let ipd_na = -ipd_late * 1e9
  echo "ipd_na = $&ipd_na"
else
  echo "power-down current not settled"
end
.endc
