* gm_cell transconductance at code 16, on its own bias

* supply and reference
vdd vdd 0 {vdd}
vss vss 0 0
iref0 0 vbf dc 2u
rref vbf 0 100meg
cref vbf 0 1p

* vbf: reference diode, as in bias_core
xmref vbf vbf vss vss sg13_hv_nmos w=8.58u l=4u ng=1 m=1 as=5.148p ad=5.148p ps=18.36u pd=18.36u

* vpm: PMOS mirror diode fed from vbf
xmnp vpm vbf vss vss sg13_hv_nmos w=7.12u l=4u ng=1 m=1 as=4.272p ad=4.272p ps=15.44u pd=15.44u
xmpm vpm vpm vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u

* vbp and vbpc: low-voltage cascode diode with its level-shift resistor, as in bias_core;
* xmnb is narrowed to the 1.16 uA that bias_core's resistor carries, since MPE0 is left out
xm4r vbpa vbp vdd vdd sg13_hv_pmos w=1.88u l=4u ng=1 m=1 as=1.128p ad=1.128p ps=4.96u pd=4.96u
xm3r vbp vbpc vbpa vdd sg13_hv_pmos w=8u l=2u ng=1 m=1 as=4.8p ad=4.8p ps=17.2u pd=17.2u
xrc vbp vbpc vss rhigh w=0.5e-6 l=45e-6 m=1 b=0
xmnb vbpc vbf vss vss sg13_hv_nmos w=4.86u l=4u ng=1 m=1 as=2.916p ad=2.916p ps=11.2u pd=11.2u

* vtn: tail unit diode fed by the cascode mirror
xm4t vtna vbp vdd vdd sg13_hv_pmos w=1.88u l=4u ng=1 m=1 as=1.128p ad=1.128p ps=4.96u pd=4.96u
xm3t vtn vbpc vtna vdd sg13_hv_pmos w=8u l=2u ng=1 m=1 as=4.8p ad=4.8p ps=17.2u pd=17.2u
xmtn vtn vtn vss vss sg13_hv_nmos w=4u l=2u ng=1 m=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u

* vd2: wide diode that sits at the code-16 level of 0.6 V on a copy of the vpm current
xmvd vd2 vpm vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
xmd2 vd2 vd2 vss vss sg13_hv_nmos w=20u l=1u ng=1 m=1 as=12p ad=12p ps=41.2u pd=41.2u

* vcm: four PMOS followers and their current source, as in bias_core, on a gate set by
* a long diode at a quarter of the vpm current, so that vcm sits at 1.81 V
xmcg vcmg vpm vdd vdd sg13_hv_pmos w=1u l=4u ng=1 m=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
xmgd vcmg vcmg vss vss sg13_hv_nmos w=1u l=20u ng=1 m=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
xmpfs vcm vpm vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
xmpf1 vss vcmg vcm vcm sg13_hv_pmos w=4u l=2u ng=1 m=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
xmpf2 vss vcmg vcm vcm sg13_hv_pmos w=4u l=2u ng=1 m=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
xmpf3 vss vcmg vcm vcm sg13_hv_pmos w=4u l=2u ng=1 m=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
xmpf4 vss vcmg vcm vcm sg13_hv_pmos w=4u l=2u ng=1 m=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
cvcm vcm 0 20p

* vtr: tail replica follower on vcm with its vbf sink, as in bias_core
xm2v vdd vcm vtr vss sg13_hv_nmos w=1.2u l=20u ng=1 m=1 as=0.72p ad=0.72p ps=3.6u pd=3.6u
xmvt vtr vbf vss vss sg13_hv_nmos w=7.12u l=4u ng=1 m=1 as=4.272p ad=4.272p ps=15.44u pd=15.44u

* the cell, inputs around vcm, outputs held at vcm by sources that read the current
vip inp vcm dc 0 ac 0.5
vin inn vcm dc 0 ac -0.5
vop outp vcmo dc 0
von outn vcmo dc 0

* hold the outputs from a buffered copy of vcm, because with the CM loop open the
* cell's CM current would otherwise flow into the vcm followers and move vcm
evcmo vcmo 0 vcm 0 1
* enabled: the power-down switches are logic, not bias
ven en 0 {vdd}
venb enb 0 0
xdut inp inn outp outn vd2 vtn vbp vbpc vbf vcm vdd vss cm cm ba ba bb bb vtr en enb gm_cell

.control
op
let vcm_v = v(vcm)
let vd2_v = v(vd2)
let vtn_v = v(vtn)
let vbp_v = v(vbp)
let vbpc_v = v(vbpc)
let vbf_v = v(vbf)
echo "vcm_v = $&vcm_v"
echo "vd2_v = $&vd2_v"
echo "vtn_v = $&vtn_v"
echo "vbp_v = $&vbp_v"
echo "vbpc_v = $&vbpc_v"
echo "vbf_v = $&vbf_v"
ac lin 1 1k 1k
let gm_us = real(i(vop)) * 1e6
echo "gm_us = $&gm_us"
.endc
