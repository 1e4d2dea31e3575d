* phase margin of vector loop

* start the tally on the first call
if $?margin_runs = 0
  set margin_runs = 0
  set margin_voids = 0
  set margin_worst = 1000
  set margin_place = "none"
end
let margin_count = $margin_runs + 1
set margin_runs = "$&margin_count"

* read the loop gain that the caller left in vector loop, with place set
* The run stays void until every check has passed, so a loop gain that can't
* be read counts as one without margin.
unlet loop_mag loop_phase loop_points loop_low loop_low_real loop_high crossings margin
let margin_valid = 0
let margin_reasons = 0
let loop_mag = mag(loop)
let loop_phase = 180 / pi * cph(loop)
let loop_points = length(loop_mag)
let loop_low = loop[0]
let loop_low_real = real(loop_low)
let loop_high = loop_mag[loop_points - 1]
let loop_low_hz = real(frequency[0])
let loop_high_hz = real(frequency[loop_points - 1])

* find every unity crossing, falling and rising
* The phase is continuous from the lowest frequency, so a margin past -180
* degrees reads negative instead of wrapping round to a pass.
let crossings = 0
let margin = 1000
let margin_hz = 0
let index = 1
while index lt loop_points
  let change = (loop_mag[index] ge 1) - (loop_mag[index - 1] ge 1)
  if change ne 0
    let before = db(loop_mag[index - 1])
    let after = db(loop_mag[index])
    let share = before / (before - after)
    let phase = loop_phase[index - 1] + share * (loop_phase[index] - loop_phase[index - 1])
    let crossings = crossings + 1
    if 180 + phase lt margin
      let margin = 180 + phase
      let low_hz = real(frequency[index - 1])
      let margin_hz = low_hz * (real(frequency[index]) / low_hz) ^ share
    end
  end
  let index = index + 1
end

* check the sign and size at the lowest frequency and the crossings
let margin_valid = (loop_low_real gt 1) * (crossings gt 0) * (loop_high lt 1)
if margin_valid = 0
  if loop_low_real lt -1
    echo "$place: no phase margin, the loop gain's real part at $&loop_low_hz Hz is $&loop_low_real, the sign of positive feedback"
    let margin_reasons = margin_reasons + 1
  end
  if abs(loop_low_real) le 1
    echo "$place: no phase margin, the loop gain's real part at $&loop_low_hz Hz is $&loop_low_real, not above 1"
    let margin_reasons = margin_reasons + 1
  end
  if loop_low_real gt 1
    if crossings = 0
      echo "$place: no phase margin, no unity crossing from $&loop_low_hz to $&loop_high_hz Hz"
      let margin_reasons = margin_reasons + 1
    end
    if loop_high ge 1
      echo "$place: no phase margin, the loop gain is still $&loop_high at $&loop_high_hz Hz"
      let margin_reasons = margin_reasons + 1
    end
  end
end

* keep the worst margin
if margin_valid
  let margin_khz = margin_hz / 1000
  echo "$place: phase margin $&margin deg at $&margin_khz kHz, worst of $&crossings unity crossings, loop gain $&loop_low_real at $&loop_low_hz Hz"
  if margin lt $margin_worst
    set margin_worst = "$&margin"
    set margin_place = "$place"
  end
else
  if margin_reasons = 0
    echo "$place: no phase margin, the loop gain could not be read"
  end
  let margin_count = $margin_voids + 1
  set margin_voids = "$&margin_count"
end
