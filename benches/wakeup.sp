* novagm wake-up from power-down
.include ../spice/ladder.spice
.include ../spice/novagm.spice
.include fixture.spice

* Sparse 1.3, not the sign-off's KLU: with KLU the power-down operating point at
* ss_cold needs ngspice's transient fallback, with Sparse it converges in DC
.option sparse

* en and the reference rise together at t_enable
.param code=0 t_enable=5u iref_scale=1
ven en_src 0 dc {vdd} pwl(0 0 {t_enable} 0 {t_enable+10n} {vdd})
iref0 0 iref dc {2u*iref_scale} pwl(0 0 {t_enable} 0 {t_enable+10n} {2u*iref_scale})
vsp inp_src vcm dc 0
vsn inn_src vcm dc 0

* temperature of the run, read back by the control section
btemper temper_probe 0 v=temper

.control
.include wakeup_ref.ctl
let celsius = v(temper_probe)
set celsius = "$&celsius"

* power-down current, held 4 ms with en low
* Nothing switches here, so microsecond steps serve. The reading counts only
* if its two last milliseconds differ by under 1 %. It is read hot only, where
* leakage is largest and the power-down row is judged, because the cold runs
* take minutes on the extracted cell. The 20 kHz range runs the wake-up alone,
* since the pd_current bench holds the power-down current at every level of the
* range pin and the supply current is the same in both ranges.
let hot = 0
if $celsius > 50
  let hot = fscale lt 1.5
end
if hot
  alterparam t_enable = 10m
  reset
  save i(vdd)
  tran 1u 4m 0 10u
  meas tran ipd_early avg i(vdd) from=2m to=3m
  meas tran ipd_late avg i(vdd) from=3m to=4m
  let ipd_drift_pct = abs(ipd_late / ipd_early - 1) * 100
  echo "ipd_drift_pct = $&ipd_drift_pct"
  if ipd_drift_pct < 1
    let ipd_na = -ipd_late * 1e9
    echo "ipd_na = $&ipd_na"
  else
    echo "power-down current not settled"
  end
end

* wake-up from the power-down state, en at 5 us
alterparam t_enable = 5u
reset
.include wakeup_save.ctl
set enable_time = 5e-6
tran 20n 45u 0 50n
meas tran idd avg i(vdd) from=40u to=45u
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"
.include wakeup.ctl

* supply current at the highest code, enabled from the start
* read at room temperature only, where the supply current row is judged
let room = 0
if $celsius > 20
  if $celsius < 35
    let room = fscale lt 1.5
  end
end
if room
  alterparam code = 31
  alterparam t_enable = 10n
  reset
  save i(vdd)
  tran 20n 30u 0 50n
  meas tran idd31 avg i(vdd) from=25u to=30u
  let idd_ua = -idd31 * 1e6
  echo "idd_ua = $&idd_ua"
end
.endc
