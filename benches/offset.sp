* novagm input offset, untrimmed
.include ../spice/ladder.spice
.include ../spice/novagm.spice
.include fixture.spice

* inputs at vcm, code 16
ven en_src 0 {vdd}
iref0 0 iref dc 2u
vsp inp_src vcm dc 0
vsn inn_src vcm dc 0
.param code=16

.control
op
let vos_mv = 1000 * (v(outp) - v(outn))
let cm_v = (v(outp) + v(outn)) / 2
echo "vos_mv = $&vos_mv"
echo "output_cm_v = $&cm_v"
.endc
