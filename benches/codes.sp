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
* The trim sources are altered in place rather than through alterparam and
* reset, which would parse the extracted macro again for every code. The sweep
* ends at 40 kHz, above fc at code 31 at every corner, on the same grid as before.
set previous = 0
set least = 1000
set most = 0
set code = 0
save v(outp) v(outn)
repeat 32
  let word = $code
  let bit4 = floor(word / 16)
  let bit3 = floor(word / 8) - 2 * floor(word / 16)
  let bit2 = floor(word / 4) - 2 * floor(word / 8)
  let bit1 = floor(word / 2) - 2 * floor(word / 4)
  let bit0 = word - 2 * floor(word / 2)
  let level4 = bit4 * trim_high
  let level3 = bit3 * trim_high
  let level2 = bit2 * trim_high
  let level1 = bit1 * trim_high
  let level0 = bit0 * trim_high
  alter vtrim4 dc = $&level4
  alter vtrim3 dc = $&level3
  alter vtrim2 dc = $&level2
  alter vtrim1 dc = $&level1
  alter vtrim0 dc = $&level0
  ac dec 60 1k 40k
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

  * free the sweep's plot
  destroy all
end
echo "min_step_pct = $least"
echo "max_step_pct = $most"
.endc
