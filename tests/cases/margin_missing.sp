* no loop vector
vin in 0 dc 0 ac 1
rin in 0 1k

.control
ac dec 20 1m 1g
let s = j(2 * pi * frequency)
set place = "missing"
.include ../../benches/margin.ctl
.include ../../benches/margin_report.ctl
.endc
.end
