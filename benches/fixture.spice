* novagm bench fixture

* supply, separate from the reference so that idd is the macro's own
vdd vdd 0 {vdd}
vss vss 0 0

* reference source: 2 uA with 100 MEG and 1 pF, switched with en by the deck's iref source
rref iref 0 100meg
cref iref 0 1p

* trim pins through 1 k from the code sources
.param code=16
.param bit4={floor(code/16)} bit3={floor(code/8)-2*floor(code/16)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}
vtrim4 trim4_src 0 {bit4*vdd}
vtrim3 trim3_src 0 {bit3*vdd}
vtrim2 trim2_src 0 {bit2*vdd}
vtrim1 trim1_src 0 {bit1*vdd}
vtrim0 trim0_src 0 {bit0*vdd}
rtrim4 trim4_src trim4 1k
rtrim3 trim3_src trim3 1k
rtrim2 trim2_src trim2 1k
rtrim1 trim1_src trim1 1k
rtrim0 trim0_src trim0 1k

* en pin through 1 k
ren en_src en 1k

* range pin through 1 k, and every frequency of a bench scaled with the range
* A bench that changes the range while running sets range_after and t_range.
.param range=0 range_after={range} t_range=1
vrange range_src 0 dc {range*vdd} pwl(0 {range*vdd} {t_range} {range*vdd} {t_range+10n} {range_after*vdd})
rrange range_src range 1k
.csparam fscale={1+range}
.csparam trim_high={vdd}

* inputs through 1 k per side from the vcm pin
rinp inp_src inp 1k
rinn inn_src inn 1k

* output load, 2 pF per side, and the largest vcm pin load
.param cload=2p
coutp outp 0 {cload}
coutn outn 0 {cload}
cvcm vcm 0 20p

* macro
xdut vdd vss inp inn outp outn vcm iref en trim4 trim3 trim2 trim1 trim0 range novagm
