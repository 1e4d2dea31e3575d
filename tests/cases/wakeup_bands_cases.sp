* wake-up band cases

* nets at 1 V with a 10 mV band after an enable at 5 us
* early: in at 8.8 us, out on its overshoot, back in for good at 10.6 us
* late: through its band at 15.25 and 15.75 us, back in for good at 18 us
* leave: in at 9.95 us, out for good at 25.5 us
* never: stays 0.5 V below its band
vearly early 0 pwl(0 0 5u 0 9u 1.05 11u 1 40u 1)
vlate late 0 pwl(0 0 5u 0 15u 0.98 16u 1.02 20u 1 40u 1)
vleave leave 0 pwl(0 0 5u 0 10u 1 25u 1 30u 1.1 40u 1.1)
vnever never 0 pwl(0 0 5u 0 10u 0.5 40u 0.5)
rearly early 0 1k
rlate late 0 1k
rleave leave 0 1k
rnever never 0 1k

.control
tran 50n 40u
set enable_time = 5e-6
let early_error = abs(v(early) - 1) / 10m
let late_error = abs(v(late) - 1) / 10m
let leave_error = abs(v(leave) - 1) / 10m
let never_error = abs(v(never) - 1) / 10m

* settled, worst band last and first
echo "wake-up case: early late"
set bands = ( early late )
.include ../../benches/wakeup_bands.ctl
echo "wake-up case: late early"
set bands = ( late early )
.include ../../benches/wakeup_bands.ctl

* a band left for good, a band never reached, a band with no vector
echo "wake-up case: early leave"
set bands = ( early leave )
.include ../../benches/wakeup_bands.ctl
echo "wake-up case: early never"
set bands = ( early never )
.include ../../benches/wakeup_bands.ctl
echo "wake-up case: early absent"
set bands = ( early absent )
.include ../../benches/wakeup_bands.ctl
.endc
.end
