* one pole at 1 kHz, a resonant peak at 4 MHz (Q 4 over 0.5) and a pole at 50 MHz
vin in 0 dc 0 ac 1
rin in 0 1k

.control
ac dec 20 1m 1g
let s = j(2 * pi * frequency)
let w0 = 2 * pi * 4e6
let peak = (1 + s / (0.5 * w0) + s * s / (w0 * w0)) / (1 + s / (4 * w0) + s * s / (w0 * w0))
let loop = 1000 / (1 + s / (2 * pi * 1e3)) * peak / (1 + s / (2 * pi * 50e6))
set place = "peak"
.include ../../benches/margin.ctl
.include ../../benches/margin_report.ctl
.endc
.end
