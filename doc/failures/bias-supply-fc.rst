fc moved 2 % from 3.0 to 3.6 V
==============================

At code 16, fc rose by 1.9 to 2.4 % from 3.0 to 3.6 V at every corner
(``supply.fc_supply_pct``). The booster drain reference vtr, which came in
meanwhile, lowered it to 0.85 to 1.41 %, still above the 1 % of fc_supply. The cause is channel-length modulation in two
NMOS mirrors whose drains follow the supply. MNB, which sinks ID2sat into the
vbpc stack, saw its drain at vbpc, about 1.4 V below vdd, and gained 1.1 %
over the range. MFC, the DAC master's copy of MFIX, saw its drain at vpu and
gained 1.0 %, so the DAC units gained 1.4 % and ID0 fell by 1.2 %. Both
errors raise Gm, which went up by 2.2 % at tt. The vcm shift of 23 mV/V adds
little, because the triode pair's Gm depends on the currents, not on vcm.

MNB got the cascode MNBC, whose gate vcas comes from two stacked diodes
(MNCAS1, MNCAS2) fed with ID2sat/8 by MPCAS. vcmr was tried first as that
gate, but it left MNBC 0.10 V above its saturation voltage at ss_cold and
code 31 at 3.0 V. The diodes give 0.24 V there. MFC got the cascode MFCC,
gated by vcm through a new trim_dac pin. MNB and MFC were widened to
7.32 um and 4.63 um to keep the currents of 3.3 V at tt, so the code map
stays within 0.8 %. fc now moves by 0.09 to 0.23 % over the corners, with vtr in place.
