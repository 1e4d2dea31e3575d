* novagm block bench fixture: bias_core and trim_dac feeding cells under test

* supply, enable and reference
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
iref0 0 iref dc 2u
rref iref 0 100meg
cref iref 0 1p

* code
.param code=16
.param bit4={floor(code/16)} bit3={floor(code/8)-2*floor(code/16)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}
vtrim4 trim4 0 {bit4*vdd}
vtrim3 trim3 0 {bit3*vdd}
vtrim2 trim2 0 {bit2*vdd}
vtrim1 trim1 0 {bit1*vdd}
vtrim0 trim0 0 {bit0*vdd}

* bias
xbias iref en vcm vd2 vtn vbp vbpc vbf vdd vss vtr bias_core
xdac trim4 trim3 trim2 trim1 trim0 en vd2 vbf vdd vss vcm trim_dac
cvcm vcm 0 20p
