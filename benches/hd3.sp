* novagm third harmonic, 1 Vpp differential at 2 kHz times fscale
.include ../spice/ladder.spice
.include ../spice/novagm.spice
.include fixture.spice

* enabled, 0.25 V peak per side at 2 kHz times 1 + range
ven en_src 0 {vdd}
iref0 0 iref dc 2u
vsp inp_src vcm dc 0 ac 0.5 sin(0 0.25 {2e3*(1+range)})
vsn inn_src vcm dc 0 ac -0.5 sin(0 -0.25 {2e3*(1+range)})

.control
.include findcode.ctl

* divide the simulated time by fscale, so that the tone keeps its periods
let interval = 0.5e-6 / fscale
set step_s = "$&interval"
let interval = 1.25e-3 / fscale
set stop_s = "$&interval"
let interval = 1e-6 / fscale
set largest_s = "$&interval"

* trimmed code: settle, then two whole periods for the post
save v(outp) v(outn) v(inp) v(inn)
tran $step_s $stop_s 0 $largest_s
let out = v(outp) - v(outn)
let in = v(inp) - v(inn)
wrdata hd3_trimmed.txt out in
destroy all

* code 0, the smallest triode margin
* reset drops the save list, so it is given again
alterparam code = 0
reset
save v(outp) v(outn) v(inp) v(inn)
tran $step_s $stop_s 0 $largest_s
let out = v(outp) - v(outn)
let in = v(inp) - v(inn)
wrdata hd3_code0.txt out in
.endc
