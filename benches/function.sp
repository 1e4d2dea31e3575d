* novagm function from power-down
.include ../spice/ladder.spice
.include ../spice/novagm.spice
.include fixture.spice

* en and the reference rise at 20 us; AC analyses see them on
ven en_src 0 dc {vdd} pwl(0 0 20u 0 20.01u {vdd})
iref0 0 iref dc 2u pwl(0 0 20u 0 20.01u 2u)

* The 20 kHz range adds a mid tone at 30 kHz, which a range that never switched
* passes far lower. The three tones share 0.2 V peak per side, and every
* frequency is multiplied by 1 + range.
.if (range > 0)
vsp1 inp_src inp_mid dc 0 ac 0.5 sin(0 {0.2/(2+range)} {1e3*(1+range)})
vsp2 inp_mid inp_low dc 0 sin(0 {0.2/(2+range)} {5e4*(1+range)})
vsp3 inp_low vcm dc 0 sin(0 {0.2*range/(2+range)} {1.5e4*(1+range)})
vsn1 inn_src inn_mid dc 0 ac -0.5 sin(0 {-0.2/(2+range)} {1e3*(1+range)})
vsn2 inn_mid inn_low dc 0 sin(0 {-0.2/(2+range)} {5e4*(1+range)})
vsn3 inn_low vcm dc 0 sin(0 {-0.2*range/(2+range)} {1.5e4*(1+range)})
.else
* The 10 kHz range keeps its 1 kHz and 50 kHz tones at 0.1 V peak per side in
* the same order, so that its run is unchanged.
vsp1 inp_src inp_mid dc 0 ac 0.5 sin(0 0.1 1k)
vsp2 inp_mid vcm dc 0 sin(0 0.1 50k)
vsn1 inn_src inn_mid dc 0 ac -0.5 sin(0 -0.1 1k)
vsn2 inn_mid vcm dc 0 sin(0 -0.1 50k)
.endif

.control
.include findcode.ctl

* divide the simulated time by fscale, so that every tone keeps its periods
let interval = 0.2e-6 / fscale
set step_s = "$&interval"
let interval = 1.5e-3 / fscale
set stop_s = "$&interval"

* from power-down, one whole passband period after 0.5 ms, both times over fscale
save v(outp) v(outn) v(inp) v(inn) v(en)
tran $step_s $stop_s 0 $step_s
let out = v(outp) - v(outn)
let in = v(inp) - v(inn)
let enable = v(en)
wrdata function.txt out in enable
.endc
