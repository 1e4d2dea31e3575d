* Tian probe on the ideal loop with its driver stage reversed, positive feedback
.param probe_v1=0 probe_i1=0

* probe pair, as in the cmfb bench
vprobe1 load1 cmo1 dc 0 ac {probe_v1}
iprobe1 0 load1 dc 0 ac {probe_i1}

* load side and an inverting stage, a gain of 100 with its pole at 10 kHz
rin load1 0 20k
cin load1 0 0.5915p
g1 mid 0 load1 0 1m
rmid mid 0 100k
cmid mid 0 159.155p

* driver stage, a gain of 10 into both sides (10 kohm and 1.5915 pF, 10 MHz)
g2 cmo1 0 mid 0 1m
rout cmo1 0 20k
cout cmo1 0 1p

.control
set node = 1

* voltage, then current injection
alterparam probe_v1 = 1
alterparam probe_i1 = 0
reset
save i(vprobe1) v(load1)
ac dec 20 1m 1g
set voltage_run = $curplot
alterparam probe_v1 = 0
alterparam probe_i1 = 1
reset
save i(vprobe1) v(load1)
ac dec 20 1m 1g
set current_run = $curplot
set place = "ideal loop"
.include ../../benches/loopgain.ctl

* compare with the loop gain by hand
let s = j(2 * pi * frequency)
let expected = -1000 / ((1 + s / (2 * pi * 10e3)) * (1 + s / (2 * pi * 10e6)))
let error = vecmax(mag(loop - expected) / mag(expected))
echo "tian_error = $&error"
.include ../../benches/margin_report.ctl
.endc
.end
