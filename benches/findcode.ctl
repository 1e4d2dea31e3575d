* trimmed code by the procedure's rule on AC levels

* scale the reference and bisection tones with the range
* Stop where the deck has no fscale, since ac would run at its default frequencies.
let frequency = 0
let frequency = 1e3 * fscale
if frequency <= 0
  echo "error: findcode needs the vector fscale from the fixture's .csparam"
  quit 1
end
set reference_hz = "$&frequency"
let frequency = 1e4 * fscale
set bisection_hz = "$&frequency"

* reference level at code 16 and 1 kHz times fscale
* reset drops the save list, so the outputs are saved again after each one
alterparam code = 16
reset
save v(outp) v(outn)
ac lin 1 $reference_hz $reference_hz
let level = db(v(outp) - v(outn))
set reference = "$&level"

* bisection at 10 kHz times fscale, up in code while fc is low
set code = 16
set step = 8
set lastcode = 16
set lastlevel = 0
set priorcode = 16
set priorlevel = 0
* Each step alters the trim sources in place, since alterparam and reset would
* parse the whole macro again for every code.
repeat 5
  let word = $code
  let level4 = floor(word / 16) * trim_high
  let level3 = (floor(word / 8) - 2 * floor(word / 16)) * trim_high
  let level2 = (floor(word / 4) - 2 * floor(word / 8)) * trim_high
  let level1 = (floor(word / 2) - 2 * floor(word / 4)) * trim_high
  let level0 = (word - 2 * floor(word / 2)) * trim_high
  alter vtrim4 dc = $&level4
  alter vtrim3 dc = $&level3
  alter vtrim2 dc = $&level2
  alter vtrim1 dc = $&level1
  alter vtrim0 dc = $&level0
  ac lin 1 $bisection_hz $bisection_hz
  let level = db(v(outp) - v(outn)) - ($reference)
  set priorcode = $lastcode
  set priorlevel = $lastlevel
  set lastcode = $code
  set lastlevel = "$&level"
  if level < -3.01
    let next = $code + $step
  else
    let next = $code - $step
  end
  set code = "$&next"
  let half = $step / 2
  set step = "$&half"
end

* nearest code from the Butterworth slope, 0.13 dB for 1 % of fc
let error = (($lastlevel) + 3.01) / 0.13
let perstep = ((($lastlevel) - ($priorlevel)) / 0.13) / ($lastcode - $priorcode)
let best = $lastcode
let besterror = abs(error)
let below = $lastcode - 1
let above = $lastcode + 1
if below >= 0
  if abs(error - perstep) < besterror
    let best = below
    let besterror = abs(error - perstep)
  end
end
if above <= 31
  if abs(error + perstep) < besterror
    let best = above
    let besterror = abs(error + perstep)
  end
end
set trimcode = "$&best"

* apply the code, and leave the including deck to give its own save list
* a deck that searches twice names the second code through code_name
alterparam code = $trimcode
reset
if $?code_name
  echo "$code_name = $trimcode"
else
  echo "trim_code = $trimcode"
end
