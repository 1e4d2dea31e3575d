* the two-pole loop gain with the sign of positive feedback
vin in 0 dc 0 ac 1
rin in 0 1k

.control
ac dec 20 1m 1g
let s = j(2 * pi * frequency)
let loop = -1000 / ((1 + s / (2 * pi * 10e3)) * (1 + s / (2 * pi * 10e6)))
set place = "reversed"
.include ../../benches/margin.ctl
.include ../../benches/margin_report.ctl
.endc
.end
