* loop gain of 0.5 with a pole at 10 kHz, below 1 from the start
vin in 0 dc 0 ac 1
rin in 0 1k

.control
ac dec 20 1m 1g
let s = j(2 * pi * frequency)
let loop = 0.5 / (1 + s / (2 * pi * 10e3))
set place = "low gain"
.include ../../benches/margin.ctl
.include ../../benches/margin_report.ctl
.endc
.end
