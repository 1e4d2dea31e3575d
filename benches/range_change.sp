* novagm range change while running
.include ../spice/ladder.spice
.include ../spice/novagm.spice
.include fixture.spice

* enabled, 1 Vpp differential at 2 kHz
* The tone starts on its peak, from an operating point that holds the peak, so
* that the start leaves less to settle than a sine from zero would.
ven en_src 0 {vdd}
iref0 0 iref dc 2u
vsp inp_src vcm dc 0 ac 0.5 sin(0 0.25 2k 0 0 90)
vsn inn_src vcm dc 0 ac -0.5 sin(0 -0.25 2k 0 0 90)

.control
* code of the 10 kHz range, kept for both directions
.include findcode.ctl

* The step comes at 250 us, on a peak of the tone after the start has settled,
* and each run goes on 0.5 ms past it. The post compares each step with a run
* that stays in the new range.
alterparam t_range = 250u

* 10 to 20 kHz, and 20 kHz throughout
alterparam range = 0
alterparam range_after = 1
reset
save v(outp) v(outn) v(range)
tran 1u 750u 0 2u
let out = v(outp) - v(outn)
let cm = (v(outp) + v(outn)) / 2
let level = v(range)
wrdata range_up.txt out cm level
destroy all

alterparam range = 1
alterparam range_after = 1
reset
save v(outp) v(outn) v(range)
tran 1u 750u 0 2u
let out = v(outp) - v(outn)
let cm = (v(outp) + v(outn)) / 2
let level = v(range)
wrdata range_up_ref.txt out cm level
destroy all

* 20 to 10 kHz, and 10 kHz throughout
alterparam range = 1
alterparam range_after = 0
reset
save v(outp) v(outn) v(range)
tran 1u 750u 0 2u
let out = v(outp) - v(outn)
let cm = (v(outp) + v(outn)) / 2
let level = v(range)
wrdata range_down.txt out cm level
destroy all

alterparam range = 0
alterparam range_after = 0
reset
save v(outp) v(outn) v(range)
tran 1u 750u 0 2u
let out = v(outp) - v(outn)
let cm = (v(outp) + v(outn)) / 2
let level = v(range)
wrdata range_down_ref.txt out cm level
destroy all
.endc
