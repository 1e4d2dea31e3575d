* novagm trim reach in the 20 kHz range, and one code for both ranges
.include ../spice/ladder.spice
.include ../spice/novagm.spice
.include fixture.spice

* enabled, reference on, differential AC input
ven en_src 0 {vdd}
iref0 0 iref dc 2u
vsp inp_src vcm dc 0 ac 0.5
vsn inn_src vcm dc 0 ac -0.5

.control
* stop unless the run starts in the 20 kHz range
let source_level = @vrange[dc] / @vdd[dc]
echo "20 kHz range: range source at $&source_level of vdd, fscale $&fscale"
let off = abs(fscale - 2) + abs(source_level - 1)
if off > 1e-9
  echo "error: reach runs in the 20 kHz range only, with range = 1"
  quit 1
end

* sweep limits and the reference point, as the codes bench's times fscale
let frequency = 1e3 * fscale
set start_hz = "$&frequency"
set pass_hz = "$&frequency"
let frequency = 1e5 * fscale
set stop_hz = "$&frequency"

* fc at codes 0, 16 and 31, 3.01 dB below each sweep's own reference
* reset drops the save list, so it is given again before every sweep
foreach code 0 16 31
  alterparam code = $code
  reset
  save v(outp) v(outn)
  ac dec 60 $start_hz $stop_hz
  let gain = db(v(outp) - v(outn))
  meas ac pass_db find gain at=$pass_hz
  let target = pass_db - 3.01
  meas ac corner_hz when gain=$&target fall=1
  let fc_khz = corner_hz / 1000
  echo "fc_code{$code}_khz = $&fc_khz"
  destroy all
end

* code of the procedure in this range, its passband gain and fc
.include findcode.ctl
set range1_code = $trimcode
save v(outp) v(outn)
ac dec 60 $start_hz $stop_hz
let gain = db(v(outp) - v(outn))
meas ac gain_pass_db find gain at=$pass_hz
let target = gain_pass_db - 3.01
meas ac corner_hz when gain=$&target fall=1
let fc_khz = corner_hz / 1000
set range1_fc_khz = "$&fc_khz"
echo "fc_trimmed_khz = $range1_fc_khz"
destroy all

* Switch to the 10 kHz range. Check that fscale follows the parameter after
* the reset, and that the range source does, before the search reads fscale.
alterparam range = 0
reset
let source_level = @vrange[dc] / @vdd[dc]
echo "10 kHz range: range source at $&source_level of vdd, fscale $&fscale"
let off = abs(fscale - 1) + abs(source_level)
if off > 1e-9
  echo "error: fscale or the range source did not follow range = 0"
  quit 1
end

* code of the procedure in the 10 kHz range, under its own name
set code_name = trim_code_range0
.include findcode.ctl
unset code_name
set range0_code = $trimcode
let offset = $range1_code - $range0_code
echo "code_offset = $&offset"

* fc in the 20 kHz range at the 10 kHz range's code, which is the sweep
* above where both ranges picked the same code
if $range0_code = $range1_code
  echo "20 kHz range at code $range0_code: both ranges picked it, fc from the sweep above"
  echo "fc_shared_code_khz = $range1_fc_khz"
else
  alterparam range = 1
  reset
  let source_level = @vrange[dc] / @vdd[dc]
  echo "20 kHz range at code $range0_code: range source at $&source_level of vdd, fscale $&fscale"
  let off = abs(fscale - 2) + abs(source_level - 1)
  if off > 1e-9
    echo "error: fscale or the range source did not follow range = 1"
    quit 1
  end
  save v(outp) v(outn)
  ac dec 60 $start_hz $stop_hz
  let gain = db(v(outp) - v(outn))
  meas ac pass_db find gain at=$pass_hz
  let target = pass_db - 3.01
  meas ac corner_hz when gain=$&target fall=1
  let fc_khz = corner_hz / 1000
  echo "fc_shared_code_khz = $&fc_khz"
end
.endc
