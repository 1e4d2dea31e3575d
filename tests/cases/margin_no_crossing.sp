* loop gain of 10000 with a pole at 1 MHz, still 10 at 1 GHz
vin in 0 dc 0 ac 1
rin in 0 1k

.control
ac dec 20 1m 1g
let s = j(2 * pi * frequency)
let loop = 10000 / (1 + s / (2 * pi * 1e6))
set place = "no crossing"
.include ../../benches/margin.ctl
.include ../../benches/margin_report.ctl
.endc
.end
