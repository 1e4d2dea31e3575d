* loop gain by Tian's double injection
let i1 = {$voltage_run}.i(vprobe$node)
let v1 = {$voltage_run}.v(load$node)
let i2 = {$current_run}.i(vprobe$node)
let v2 = {$current_run}.v(load$node)
let loop = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))

* margin over every unity crossing
.include margin.ctl
