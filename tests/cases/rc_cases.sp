* RC case data for the output reader tests
.temp 85
btemper temper_probe 0 v=temper
vin a 0 dc 0 ac 1 sin(0 0.5 1k)
r1 a b 1k
c1 b 0 15.9155n
.control
op
print v(temper_probe)
ac dec 10 100 100k
wrdata rc_ac.dat v(b) v(a)
meas ac f3db when vdb(b)=-3.0103
meas ac fnone when vdb(b)=-90
tran 20u 1m 0 20u
wrdata rc_tran.dat v(b) v(a)
.endc
.end
