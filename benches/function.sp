* novagm function from power-down
.include ../spice/ladder.spice
.include ../spice/novagm.spice
.include fixture.spice

* en and the reference rise at 20 us; AC analyses see them on
ven en_src 0 dc {vdd} pwl(0 0 20u 0 20.01u {vdd})
iref0 0 iref dc 2u pwl(0 0 20u 0 20.01u 2u)

* 1 kHz and 50 kHz tones, 0.2 V peak differential each
vsp1 inp_src inp_mid dc 0 ac 0.5 sin(0 0.1 1k)
vsp2 inp_mid vcm dc 0 sin(0 0.1 50k)
vsn1 inn_src inn_mid dc 0 ac -0.5 sin(0 -0.1 1k)
vsn2 inn_mid vcm dc 0 sin(0 -0.1 50k)

.control
.include findcode.ctl

* from power-down, one whole 1 kHz period after 0.5 ms
save v(outp) v(outn) v(inp) v(inn) v(en)
tran 0.2u 1.5m 0 0.2u
let out = v(outp) - v(outn)
let in = v(inp) - v(inn)
let enable = v(en)
wrdata function.txt out in enable
.endc
