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

* response at the trimmed code
save v(outp) v(outn)
ac dec 40 100 100k
let gain = db(v(outp) - v(outn))
meas ac gain_1k_db find gain at=1k
meas ac fc_hz when gain=-3.01 fall=1
.endc
