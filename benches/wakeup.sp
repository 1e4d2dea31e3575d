* novagm wake-up from power-down
.include ../spice/ladder.spice
.include ../spice/novagm.spice
.include fixture.spice

* en and the reference rise together at t_enable
.param code=0 t_enable=5u node_start=1
ven en_src 0 dc {vdd} pwl(0 0 {t_enable} 0 {t_enable+10n} {vdd})
iref0 0 iref dc 2u pwl(0 0 {t_enable} 0 {t_enable+10n} 2u)
vsp inp_src vcm dc 0
vsn inn_src vcm dc 0

* ladder nodes at the start of the transient
.ic v(outp)={node_start*vdd} v(outn)={node_start*vdd} v(xdut.xladder.n1p)={node_start*vdd} v(xdut.xladder.n1n)={node_start*vdd}
+ v(xdut.xladder.n2p)={node_start*vdd} v(xdut.xladder.n2n)={node_start*vdd}

.control
.include wakeup_save.ctl

* references with en held high
op
let tail = @n.xdut.xladder.xgin1.xmg6a.nsg13_hv_nmos[ids]
let id2 = @n.xdut.xladder.xgin1.xm2a.nsg13_hv_nmos[ids]
let id0 = @n.xdut.xbias.xm0.nsg13_hv_nmos[ids]
let replica = @n.xdut.xbias.xm4r.nsg13_hv_pmos[ids]
let cm = (v(outp) + v(outn)) / 2
let vcm_high = v(vcm)
set tail_high = "$&tail"
set id2_high = "$&id2"
set id0_high = "$&id0"
set replica_high = "$&replica"
set cm_high = "$&cm"
set vcm_high = "$&vcm_high"
echo "tail_na = $&tail"
echo "id2_na = $&id2"

* nodes held at vdd by the ladder in power-down, then en at 5 us
set enable_time = 5e-6
tran 20n 60u 0 50n
meas tran ipd avg i(vdd) from=2u to=4.9u
meas tran idd avg i(vdd) from=55u to=60u
let ipd_na = -ipd * 1e9
let idd_ua = -idd * 1e6
echo "ipd_na = $&ipd_na"
echo "idd_ua = $&idd_ua"
.include wakeup.ctl

* nodes started at vss, en at 10 ns so that the hold has no time to act
alterparam node_start = 0
alterparam t_enable = 10n
set enable_time = 10e-9
reset
.include wakeup_save.ctl
tran 20n 60u 0 50n
.include wakeup.ctl

* supply current at the highest code, enabled from the start
alterparam code = 31
alterparam node_start = 1
reset
tran 20n 30u 0 50n
meas tran idd31 avg i(vdd) from=25u to=30u
let idd_ua = -idd31 * 1e6
echo "idd_ua = $&idd_ua"
.endc
