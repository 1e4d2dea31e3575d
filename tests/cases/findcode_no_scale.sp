* findcode on a deck without fscale

* the ideal ladder of findcode_cases.sp at code 21, with no .csparam
.param code=16
.param shift=0.8210738613541307
.param twopi=6.283185307179586
.param ratio={pow(17.3/5.7, 1/31)}
.param fc={shift*5.7e3*pow(ratio, code)}
vs source 0 dc 0 ac 1
rs source inner 1k
c1 inner 0 {1/(twopi*fc*1e3)}
l2 inner outp {2e3/(twopi*fc)}
c3 outp 0 {1/(twopi*fc*1e3)}
rl outp 0 1k
voutn outn 0 dc 0

.control
.include ../../benches/findcode.ctl
.endc
.end
