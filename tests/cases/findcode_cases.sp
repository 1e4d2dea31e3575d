* findcode cases on an ideal ladder

* third-order Butterworth LC ladder between 1 k ends, fc = fscale * shift * 5.7 kHz * ratio ** code
.param range=0
.param code=16
.param shift=0.8210738613541307
.param twopi=6.283185307179586
.param ratio={pow(17.3/5.7, 1/31)}
.param fc={(1+range)*shift*5.7e3*pow(ratio, code)}
.csparam fscale={1+range}
vs source 0 dc 0 ac 1
rs source inner 1k
c1 inner 0 {1/(twopi*fc*1e3)}
l2 inner outp {2e3/(twopi*fc)}
c3 outp 0 {1/(twopi*fc*1e3)}
rl outp 0 1k
voutn outn 0 dc 0

.control
* 10 kHz range, 10 kHz lies 0.2 codes below code 21
echo "findcode case: range0 code21"
.include ../../benches/findcode.ctl

* 20 kHz range after a reset, under its own name
alterparam range = 1
reset
echo "findcode case: range1 code21"
echo "fscale after reset = $&fscale"
set code_name = trim_code_range1
.include ../../benches/findcode.ctl
unset code_name

* 10 kHz range again, 10 kHz lies 0.3 codes above code 3
alterparam range = 0
alterparam shift = 1.592683878526891
reset
echo "findcode case: range0 code3"
echo "fscale after reset = $&fscale"
.include ../../benches/findcode.ctl

* a filter with 20 kHz near code 16, searched at 10 kHz, walks down to code 0
alterparam shift = 2
reset
echo "findcode case: range0 doubled"
echo "fscale after reset = $&fscale"
.include ../../benches/findcode.ctl
.endc
.end
