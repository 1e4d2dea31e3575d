* novagm response at the trimmed code
.include ../spice/ladder.spice
.include ../spice/novagm.spice
.include fixture.spice

* enabled, reference on, differential AC input
ven en_src 0 {vdd}
iref0 0 iref dc 2u
vsp inp_src vcm dc 0 ac 0.5
vsn inn_src vcm dc 0 ac -0.5

.control
.include findcode.ctl

* sweep limits and the passband point, scaled with the range
let frequency = 100 * fscale
set start_hz = "$&frequency"
let frequency = 1e5 * fscale
set stop_hz = "$&frequency"
let frequency = 1e3 * fscale
set pass_hz = "$&frequency"

* response at the trimmed code, gain_1k_db read at 1 kHz times fscale
save v(outp) v(outn)
ac dec 40 $start_hz $stop_hz
let gain = db(v(outp) - v(outn))
meas ac gain_1k_db find gain at=$pass_hz
meas ac fc_hz when gain=-3.01 fall=1
.endc
