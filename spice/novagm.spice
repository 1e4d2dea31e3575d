* novagm top

.subckt novagm vdd vss inp inn outp outn vcm iref en trim4 trim3 trim2 trim1 trim0 range

* bias, trim and filter
xbias iref en vcm vd2 vtn vbp vbpc vbf vdd vss vtr enb bias_core
xdac trim4 trim3 trim2 trim1 trim0 en vd2 vbf vdd vss vcm trim_dac
xladder inp inn outp outn en enb range vd2 vtr vtn vbp vbpc vbf vcm vdd vss ladder

* estimated wire loads: each bias line runs past ten cells, about 1 mm
xwvcm vcm vss cparasitic c=100f
xwvd2 vd2 vss cparasitic c=100f
xwvtn vtn vss cparasitic c=100f
xwvbp vbp vss cparasitic c=100f
xwvbpc vbpc vss cparasitic c=100f
xwvbf vbf vss cparasitic c=100f

.ends novagm
