* one pole at 1 kHz, a notch at 4 MHz (Q 1 over 8) and a pole at 50 MHz
vin in 0 dc 0 ac 1
rin in 0 1k

.control
ac dec 20 1m 1g
let s = j(2 * pi * frequency)
let w0 = 2 * pi * 4e6
let notch = (1 + s / (8 * w0) + s * s / (w0 * w0)) / (1 + s / w0 + s * s / (w0 * w0))
let loop = 10000 / (1 + s / (2 * pi * 1e3)) * notch / (1 + s / (2 * pi * 50e6))
set place = "notch"
.include ../../benches/margin.ctl
.include ../../benches/margin_report.ctl
.endc
.end
