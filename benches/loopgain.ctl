* loop gain by Tian's double injection, phase margin at unity gain
let i1 = {$voltage_run}.i(vprobe$node)
let v1 = {$voltage_run}.v(load$node)
let i2 = {$current_run}.i(vprobe$node)
let v2 = {$current_run}.v(load$node)
let loop = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let loop_mag = mag(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac ugf when loop_mag=1 fall=1
meas ac phase_ugf find loop_phase at=ugf
let pm = 180 + phase_ugf
echo "pm_deg = $&pm"
