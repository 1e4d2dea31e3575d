* wake-up bands

* Each band NAME in $bands needs NAME_error in units of its band, so that 1 is
* the band's edge. A band settles only if it crosses its edge and is inside at
* the end of the window. A band left for good, never reached or without a
* vector fails the run, and then no t_wake_us is printed.

* time the last crossing and read the end of each band
let wake_settled = 1
foreach band $bands
  let t_{$band} = -1
  meas tran t_{$band} when {$band}_error=1 cross=last
  let end_{$band} = 2
  let end_{$band} = {$band}_error[length({$band}_error) - 1]
  let band_time = t_{$band}
  let band_end = end_{$band}
  if band_time < 0
    echo "no crossing of its band: $band"
    let wake_settled = 0
  end
  if band_end >= 1
    echo "out of its band at the end of the window: $band"
    let wake_settled = 0
  end
end

* find the latest crossing
let t_last = -1
foreach band $bands
  let band_time = t_{$band}
  if band_time > t_last
    let t_last = band_time
  end
end

* print the wake-up time and the last bands
if wake_settled = 1
  let t_wake_us = (t_last - $enable_time) * 1e6
  echo "t_wake_us = $&t_wake_us"
  foreach band $bands
    let band_time = t_{$band}
    if band_time = t_last
      echo "last band to settle: $band"
    end
  end
else
  echo "wake-up not settled in the window"
end
