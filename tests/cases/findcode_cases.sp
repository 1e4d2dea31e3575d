* findcode cases on an ideal ladder

* third-order Butterworth ladder of ideal transconductors and capacitors, doubly
* terminated, fc = fscale * shift * 5.7 kHz * ratio ** code. The code is read
* from trim sources, as the fixture drives the macro's trim pins, so that a search
* that alters the sources in place moves fc as one that sets the parameter.
.param range=0
.param code=16
.param vdd=1
.param shift=0.8210738613541307
.param ratio={pow(17.3/5.7, 1/31)}
.param fbase=1e4
.param g=1e-3
.param cn={g/(6.283185307179586*fbase)}
.param bit4={floor(code/16)} bit3={floor(code/8)-2*floor(code/16)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}
.csparam fscale={1+range}
.csparam trim_high={vdd}
vtrim4 trim4 0 {bit4*vdd}
vtrim3 trim3 0 {bit3*vdd}
vtrim2 trim2 0 {bit2*vdd}
vtrim1 trim1 0 {bit1*vdd}
vtrim0 trim0 0 {bit0*vdd}
bword word 0 v = (16*v(trim4) + 8*v(trim3) + 4*v(trim2) + 2*v(trim1) + v(trim0)) / {vdd}
bscale scale 0 v = {(1+range)*shift*5.7e3/fbase} * pow({ratio}, v(word))

* source and load terminations as transconductors, the inductor as a gyrator and capacitor
vs source 0 dc 0 ac 1
bin 0 inner i = {g} * v(scale) * (v(source) - v(inner) - v(coil))
c1 inner 0 {cn}
bcoil 0 coil i = {g} * v(scale) * (v(inner) - v(outp))
c2 coil 0 {2*cn}
bout 0 outp i = {g} * v(scale) * (v(coil) - v(outp))
c3 outp 0 {cn}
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
