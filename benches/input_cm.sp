* novagm response against the input common mode
.include ../spice/ladder.spice
.include ../spice/novagm.spice
.include fixture.spice

* inputs around vcm plus a common-mode shift
.param shift=0
ven en_src 0 {vdd}
iref0 0 iref dc 2u
vshift shifted vcm dc {shift}
vsp inp_src shifted dc 0 ac 0.5
vsn inn_src shifted dc 0 ac -0.5

.control
foreach value 16 31
  foreach offset -0.06 0 0.03
    alterparam code = $value
    alterparam shift = $offset
    reset
    ac dec 40 100 100k
    let gain = db(v(outp) - v(outn))
    meas ac gain_1k find gain at=1k
    let target = gain_1k - 3.01
    meas ac fc when gain=$&target fall=1
    echo "code $value, shift $offset V: gain $&gain_1k dB, fc $&fc Hz"
  end
end
.endc
