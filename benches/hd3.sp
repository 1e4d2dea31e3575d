* novagm third harmonic, 1 Vpp differential at 2 kHz
.include ../spice/ladder.spice
.include ../spice/novagm.spice
.include fixture.spice

* enabled, 0.25 V peak per side
ven en_src 0 {vdd}
iref0 0 iref dc 2u
vsp inp_src vcm dc 0 ac 0.5 sin(0 0.25 2k)
vsn inn_src vcm dc 0 ac -0.5 sin(0 -0.25 2k)

.control
.include findcode.ctl

* trimmed code: settle, then two whole periods for the post
save v(outp) v(outn) v(inp) v(inn)
tran 0.5u 1.25m 0 1u
let out = v(outp) - v(outn)
let in = v(inp) - v(inn)
wrdata hd3_trimmed.txt out in
destroy all

* code 0, the smallest triode margin
* reset drops the save list, so it is given again
alterparam code = 0
reset
save v(outp) v(outn) v(inp) v(inn)
tran 0.5u 1.25m 0 1u
let out = v(outp) - v(outn)
let in = v(inp) - v(inn)
wrdata hd3_code0.txt out in
.endc
