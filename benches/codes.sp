* novagm fc at every code
.include ../spice/ladder.spice
.include ../spice/novagm.spice
.include fixture.spice

ven en_src 0 {vdd}
iref0 0 iref dc 2u
vsp inp_src vcm dc 0 ac 0.5
vsn inn_src vcm dc 0 ac -0.5

.control
* sweep the codes in one session, so that a mismatch sample holds for all of them
* reset drops the save list, so it is given again before every sweep, and each
* sweep's plot is freed once read
set previous = 0
set least = 1000
set most = 0
set code = 0
repeat 32
  alterparam code = $code
  reset
  save v(outp) v(outn)
  ac dec 60 1k 100k
  let gain = db(v(outp) - v(outn))
  meas ac ref find gain at=1k
  let target = ref - 3.01
  meas ac fc when gain=$&target fall=1
  let fc_khz = fc / 1000
  echo "fc_code$code = $&fc_khz"
  if $code > 0
    let rise = 100 * (fc_khz / $previous - 1)
    if rise < $least
      set least = "$&rise"
    end
    if rise > $most
      set most = "$&rise"
    end
  end
  if $code = 0
    echo "fc_code0_khz = $&fc_khz"
  end
  if $code = 31
    echo "fc_code31_khz = $&fc_khz"
  end
  set previous = "$&fc_khz"
  let nextcode = $code + 1
  set code = "$&nextcode"
  destroy all
end
echo "min_step_pct = $least"
echo "max_step_pct = $most"
.endc
