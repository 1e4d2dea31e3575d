Design notes
============

These notes record how the circuit was sized and checked. The sections up to
"Supply rejection of fc" were written on the first cut, from the schematic
netlists (xschem leaf cells, SPICE above them) simulated in ngspice with the
IHP SG13G2 models; where the circuit has changed since, the section says so.
Each figure names the run that made it and says whether it comes from the
schematic, from the extracted layout of gm_cell, or from the model (section
"Model").

Transconductance and Cu
-----------------------

Gm was measured before the capacitors were fixed, on one gm_cell fed by
bias_core and trim_dac at tt (3.3 V, 27 C), with its outputs held at vcm by
sources that read the short-circuit current. Run:
``signoff sim signoff/novagm.toml gm --corner tt``.

.. list-table::
   :header-rows: 1

   * - Code
     - x
     - Gm (uS)
     - Adc (dB)
     - vcm (V)
     - vd2 (V)
   * - 0
     - 0.60
     - 0.534
     - 72.3
     - 1.827
     - 0.473
   * - 16
     - 0.32
     - 1.027
     - 79.7
     - 1.825
     - 0.606
   * - 31
     - 0.06
     - 1.827
     - 93.6
     - 1.823
     - 0.836

The formula Gm = 0.5 gm2sat (1 - sqrt(x)) with gm2sat = 4.5 uS gives 0.51,
0.98 and 1.71 uS. Code 31 reads about 7 % high because M0 and M2 see
different body bias, so VD2 sits lower than the formula assumes.

Cu is set so that 10 kHz lies at the log centre of the range at tt:
Cu = sqrt(Gm(0) Gm(31)) / (2 pi 10 kHz) = 0.988 uS / 62.8 krad/s = 15.72 pF.
That puts fc(0) at 5.40 kHz and fc(31) at 18.5 kHz by hand, against the
budget of 5.7 kHz or less and 17.3 kHz or more. The common-mode compensation
capacitor of each output was later raised from 2.0 to 2.4 pF for phase margin
at ff_hot, and then to 4.8 pF with the larger M4 for noise (design review,
F1). The floating capacitors were reduced to match each time.

Ladder capacitors
-----------------

Each node's grounded capacitance per side counts half towards its
differential capacitance, so the floating capacitors are the node's target
less half of that. A gm_cell output carries its own 4.81 pF common-mode
compensation capacitor (CCP or CCN, 56.57 um square) and a little junction
and gate capacitance, and an input about 24 fF. The table gives the sides in
spice/ladder.spice and the capacitance that they make with the kit's cap_cmim
(1.5 fF/um^2 and 40 aF/um of edge).

.. list-table::
   :header-rows: 1

   * - Node
     - Target
     - Grounded per side
     - Floating, fixed and switched
     - cap_cmim units
   * - 1
     - 2 Cu = 31.44 pF
     - 5 outputs, 4 inputs, 60 fF wire: 23.88 pF
     - 3.82 + 15.59 = 19.41 pF
     - 2 of 35.64 um square, and two range_switch sections
   * - 2
     - 2 Cu = 31.44 pF
     - 3 outputs, 2 inputs, 40 fF wire: 14.24 pF
     - 8.67 + 15.59 = 24.26 pF
     - 2 of 53.70 um square, and two range_switch sections
   * - 3
     - Cu = 15.72 pF
     - 2 outputs, 2 inputs, 30 fF wire, 2 pF load: 11.58 pF
     - 2.10 + 7.79 = 9.90 pF
     - 2 of 26.43 um square, and one range_switch section

The grounded column is what the sides leave for each node. It allows 4.72 to
4.75 pF per output, about 1.5 % under CCP alone, so the capacitance of every
node is that much over its target and the trim takes it up. The switched
sections add the junction capacitance of their series gates, so each node's
floating capacitance is about 0.1 pF under the 19.50, 24.32 and 9.93 pF of the
first cut, which gives the same fc at code 16: 10.718 against 10.717 kHz at tt
on the schematic, from a one-off AC deck run by hand with signoff sim and not
kept (design failure note "Ladder sections sized from the plan's halves"). Each fixed capacitor is split into antiparallel halves so
that the bottom-plate parasitics balance. The MIM area is about 35,600 um^2
for the ladder and 85,100 um^2 for the capacitors inside the ten cells (CCP,
CCN, the booster capacitors CBA and CBB, and the divider bypass CFP and CFN).

Second range
------------

The range pin selects a 20.0 kHz range by disconnecting half of each node's
capacitance. Half is taken of the node's whole differential capacitance, the
grounded common-mode capacitors, device and wire capacitance included, so the
fixed floating part is what remains after the grounded half: 3.8, 8.7 and
2.1 pF. The switched part is built of one leaf, range_switch, a 7.8 pF
section of two 50.92 um cap_cmim squares in antiparallel. Nodes 1 and 2 carry
two sections each and node 3 one, so that a single drawn leaf serves every
node. The plan asks for one section a node; two equal units on nodes 1 and 2
give the same capacitance within 0.2 % and one layout.

Each plate of a section reaches its node through a transmission gate, closed
while range is low. When the gates open, PMOS ties hold both plates at vcm, so
the section never floats and comes back with no differential charge. rangeb
is made in each section by a NAND of range and en. With en low its NMOS path
is open and a PMOS holds rangeb high, so a range pin left between the rails
draws no current in power-down, and the plates then follow their held nodes
through the NMOS halves.

The PMOS halves are 16/0.45 um. At 10 um the PMOS half alone read 5.7 kohm at
vcm - 0.3 V at ss_cold against the 5 kohm budget (design failure note "Series
PMOS of range_switch over its budget"). vcm at ss_cold is now 1.76 V, not the
1.98 V that the plan assumed before the bias_core headroom change, so the NMOS
halves conduct at every corner too. The PMOS-alone row stays at ss_cold, where
the NMOS threshold is highest; at ff_cold the PMOS half alone reads 52 kohm
while the whole gate reads 0.39 kohm (``signoff sim -j 1 --samples 0
signoff/novagm.toml range_switch --corner ff_cold`` at commit 7f5b21b, on
the schematic of range_switch).

The trim procedure and every bench frequency scale with the deck parameter
fscale = 1 + range. The 20 kHz range adds a short deck, reach, in place of the
32-code sweep: fc at codes 0, 16 and 31, the procedure's code in both ranges,
and fc at the 10 kHz range's code for the stretch row that uses one code for
both ranges.

Trim range over the corners
---------------------------

The ``codes`` bench sweeps all 32 codes in one ngspice session. The rows
below are from one ``signoff run signoff/novagm.toml`` on the schematic, one
corner per run.

.. list-table::
   :header-rows: 1

   * - Corner
     - fc at code 0 (kHz)
     - fc at code 31 (kHz)
     - Smallest step (%)
     - Largest step (%)
     - Trimmed code
     - fc after trim (kHz)
   * - tt
     - 5.25
     - 18.41
     - 3.73
     - 5.05
     - 15
     - 9.87 to 9.89
   * - ss_cold
     - 5.28
     - 18.67
     - 3.74
     - 5.20
     - 15
     - 10.00 to 10.02
   * - ss_hot
     - 3.79
     - 13.00
     - 3.67
     - 5.04
     - 25
     - 10.19 to 10.21
   * - ff_hot
     - 5.11
     - 17.32
     - 3.66
     - 4.82
     - 17
     - 10.09 to 10.11
   * - ff_cold
     - 7.20
     - 25.74
     - 3.78
     - 5.08
     - 7
     - 9.90 to 9.92

The fc after trim is the AC check at the picked code with 1.8 pF and 2.2 pF
per output. Both reach rows hold with 4 % margin at their worst corners
(12.5 kHz against 13.00 kHz at ss_hot, 8.0 kHz against 7.20 kHz at ff_cold),
and 10 kHz sits at code 15 at tt, near the middle of the range. The largest
step is just above the 5 % budget at code 0, where the nearest pick is still
within 2.6 %. The range of x and Cu were left as sized from Gm.

Input common mode
-----------------

``signoff sim signoff/novagm.toml input_cm --corner tt`` moves the input
common mode away from vcm. On the first cut the passband gain at code 16 was
0.86 dB at vcm - 60 mV, 0.19 dB at vcm and -0.15 dB at vcm + 30 mV, because Gm
followed the input common mode through VDS of M2. The drain-reference
follower (design review, F6 and F7) makes VDS of M2 follow the tail, and the
gain now moves by 0.034 dB at most over the same range at the crossings
(schematic at commit 8cff9c3, section Crossings), and fc by under 0.001 %. Drive the inputs from the
vcm pin.

Output common mode
------------------

The CM loop does not hold the outputs exactly at vcm. ``signoff sim -j 2
--samples 0 signoff/novagm.toml cm_offset`` closes one cell's CM loop as a
termination (each output drives the opposite input) and reports how far its
output common mode sits above vcm, at code 16. The same bench steps the input
common mode of a second cell, whose outputs are held, and reports the change
of Gm. The figures are from the extracted cell, before and after the
drain-reference follower was given unit gain (failure note "Drain-reference
follower gain below one").

.. list-table::
   :header-rows: 1

   * - Corner
     - Output CM above vcm (mV)
     - Gm change at +30 mV, follower gain 0.87 (%)
     - Gm change at +30 mV, unit gain (%)
   * - tt
     - 33.7
     - -1.02
     - -0.09
   * - ss_cold
     - 18.9
     - -1.02
     - -0.09
   * - ss_hot
     - 35.9
     - -1.03
     - -0.19
   * - ff_cold
     - 38.7
     - -0.94
     - +0.04
   * - ff_hot
     - 72.0
     - -0.93
     - -0.06

Every cell but Gin reads a ladder node, so its Gm differs from Gin's by the
product of the first two columns, and the passband gain by as much. With the
follower's gain at 0.87 that predicted 0.10 dB at tt and 0.19 dB at ff_hot,
as ``response`` gave on the extracted cell at commit d227cbb. At unit gain the
product is under 0.05 % at every corner.

The offset itself has two sources in the error amplifier. Its device currents
were read on the schematic at tt and ff_hot, from probes added to a scratch
copy of a closed-loop cell's deck that is not committed. The mirror MEM at
L = 2 gives 2.03 times MENS's current instead of 1.75, from channel-length
modulation (MEM's drain near 2.2 V, MENS's near 0.7 V). The tail MET is a vbp
unit while the M4 current it must balance is ID2 from vtn, and their ratio
rises from 0.50 at ss_cold to 0.66 at ff_hot. At ff_hot MENS carries 0.25 uA
and MENR 0.49 uA, so the pair needs 56 mV at its inputs (``sense_offset_mv``).
A tail made from a vtn unit, and MEM narrowed by the mirror's error, would
remove most of it. That was not done, because it moves the CMFB margin and
the wake-up time, which the extracted cell meets with little to spare, and
the offset no longer costs gain.

Operating point
---------------

The ``headroom`` bench holds one cell at the peak of a 1 Vpp input with its
CM loop closed. The inputs sit at vcm +- 0.25 V in both polarities, and a
floating 0.58 V source between outp and outn sets only the output difference,
so the cell's own CMFB sets the output common mode as in the ladder. The bench
runs at the code that the procedure's rule (findcode.ctl) picks on the whole
macro in the same deck, and at code 31. Each margin is read from a twin, a
kit device sized like one part of the device and driven by VCVS from the
cell's labelled nets, so the bench runs on the extracted cell too. M3, M4, M1
and MG6 are given as \|vds\| less the saturation voltage, and M2 as vgt less
vds on the low input, which must stay positive for the triode pair.

The table gives the worst over both codes and polarities, from the extracted
cell (``signoff sim -j 1 --samples 0 signoff/novagm.toml headroom --corner
CORNER``, on the netlists of commit 8cff9c3). M3 is worst on code 31 at every
corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trimmed code
     - M3 (V)
     - M4 (V)
     - M1 (V)
     - MG6 (V)
     - M2 triode (V)
     - vcm (V)
   * - tt
     - 16
     - 0.540
     - 0.198
     - 0.536
     - 0.087
     - 0.080
     - 1.694
   * - ss_cold
     - 15
     - 0.124
     - 0.260
     - 0.590
     - 0.121
     - 0.039
     - 1.760
   * - ss_hot
     - 24
     - 0.023
     - 0.260
     - 0.594
     - 0.080
     - 0.160
     - 1.824
   * - ff_cold
     - 8
     - 1.042
     - 0.135
     - 0.465
     - 0.092
     - 0.009
     - 1.582
   * - ff_hot
     - 17
     - 0.920
     - 0.147
     - 0.468
     - 0.051
     - 0.129
     - 1.637

At commit 3a96b2b, before bias_core was changed for headroom, the same bench
read M3 at -0.244 V at ss_cold and -0.204 V at ss_hot. vcm sat near 2 V at the
slow corners on a 3.0 V supply, and the replicas that set vbp and vbpc ran M4R
in triode, so the RC drop had to be long. bias_core now makes M3R and M3T M3
units, so that M4R and M4T see about the drain voltage of the cells' M4, takes
RTR in rppd (vcm 0.11 V lower at tt and 0.23 V lower at ss_cold), shortens RC
to 45 um and narrows M4R and M4T to 1.88 um so that the vbp mirrors keep their
currents (design failure note "High-side cascode out of saturation at 3.0
V"). M3 is now met at every corner with 0.023 V to spare at ss_hot, the own
row m3_headroom. MG6 is tightest at ff_hot and M4 at ff_cold. The M2 pair is
closest to leaving the triode region at code 31 on the cold corners, where x
is smallest. On this bench the output common mode sits 30 to 36 mV above vcm
on code 31.

``signoff sim -j 1 --samples 0 --schematic signoff/novagm.toml vd2_swing
--corner tt`` drives one cell with 0.25 V peak per side at 2 kHz. VD2 swings
by 0.63, 3.3 and 13.7 mVpp at codes 0, 16 and 31. On the first cut the
booster held VD2 to an absolute reference and the swing was 0.30 to
0.66 mVpp; the drain reference now follows the tail node (design review, F6),
so VD2 moves with the tail's ripple while VDS of M2 is held.

The operating point of every bench is found in DC; the section Extraction
says where ngspice still needs gmin stepping or its transient fallback.

Noise breakdown
---------------

``signoff sim -j 1 --samples 0 --schematic signoff/novagm.toml
noise_breakdown --corner tt,ff_cold`` runs .noise from 100 Hz to 10 kHz at
the trimmed code on the present circuit (schematic, commit d227cbb), with one
summary figure per noise generator, combined by squares into the share of
each device group (design review, F1 and F2). The bench groups devices by
their schematic names, so it runs on the schematic only.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt (code 14)
     - ff_cold (code 7)
   * - Input noise (uV rms)
     - 95.6
     - 103.4
   * - M4A/B, share of power (%)
     - 44.5 (64 % of it flicker)
     - 32.8 (60 % flicker)
   * - Booster inputs MBOx/MBRx (%)
     - 23.2
     - 33.6
   * - M2A/B (%)
     - 21.8
     - 18.8
   * - Booster mirror MBNx/MBMx (%)
     - 10.4
     - 14.8
   * - Everything else (%)
     - under 0.01
     - under 0.01
   * - Noise at code 0 / code 31 (uV rms)
     - 338 / 48.7
     - 192 / 38.5

The booster's share grows at the fast corners, which trim to low codes,
where its input noise reaches the filter's input multiplied by
gd2/gm2 = sqrt(x)/(1 - sqrt(x)) (F2). bias_core and trim_dac add nothing
measurable.

Loop-break pins
---------------

gm_cell has three pin pairs that the parent joins by wire: cmfb_out and
cmfb_in at the M4 gates, and boost_a_out, boost_a_in, boost_b_out and
boost_b_in at the M1 gates. The ``cmfb`` and ``booster`` benches open a pair
and inject there by Tian's method, so that they read the true loop gain with
the node's load share attached. The layout of gm_cell must bring each pair
out as two pins and the ladder must join them, in the layout too.

Supply rejection of fc
----------------------

Gm depends only on the bias currents ID2 and ID0, so fc at a fixed code holds
against the supply when no mirror that makes them sees a drain voltage that
follows vdd. MNB in bias_core and MFC in trim_dac are cascoded for this
(design failure note "fc moved 2 % from 3.0 to 3.6 V"). The row fc_supply bounds the change
of fc at code 16 from 3.0 to 3.6 V to 1 %. Before is the circuit without
the cascodes but with the booster drain reference vtr, which had already
halved the change from about 2.2 %. Run:
``signoff sim signoff/novagm.toml supply --corner tt,ss_cold,ff_hot,ss_hot,ff_cold``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before (%)
     - After (%)
     - fc at 3.0 V (kHz)
     - vcm shift (mV)
   * - tt
     - 1.11
     - 0.12
     - 10.74
     - 13.8
   * - ss_cold
     - 1.23
     - 0.09
     - 11.03
     - 16.9
   * - ff_hot
     - 1.11
     - 0.23
     - 10.26
     - 11.6
   * - ss_hot
     - 0.85
     - 0.11
     - 7.76
     - 14.2
   * - ff_cold
     - 1.41
     - 0.15
     - 14.64
     - 13.0

The bench steps the supply inside one deck (alterparam vdd, then reset), so
a mismatch sample holds for both supplies. The fixture drives the trim and
enable pins from {vdd}, so they follow the step. vcm still moves by about
23 mV/V, because MNP and MPCM, which set the vcm replica current, are not
cascoded. MNP can't take a cascode gated from vcm, since its own current
makes vcm, and the circuit would then have a second operating point with
no current.

Wake-up
-------

The ``wakeup`` bench holds the filter in power-down, raises en and the
reference current together at 5 us and runs code 0 to 45 us. Each band is
taken about the operating point with en held high.

.. list-table::
   :header-rows: 1

   * - Band
     - Nets
     - Width
   * - Common modes
     - outputs, node 1, node 2, vcm
     - 10 mV
   * - Currents
     - bias_core's M0 (ID0) and M4R (replica), supply current
     - 2 %
   * - Nets of the first input cell
     - tail, vd2a, vd2b, c4a, c4b, bta, btb, cmr, vdl
     - the shift that 2 % more of every bias current makes

A band has settled when it has crossed its edge and is inside it at the end
of the window. The wake-up time is the latest of the last crossings, less
the enable time. If a band is outside at the end, never crossed its edge, or
has no vector, the bench names it and prints no t_wake_us, so the rows fail.
The band logic is benches/wakeup_bands.ctl, which the bench and
tests/test_wakeup_bands.py both run. The specification's row holds 20 us,
and the own row wakeup_margin holds 16 us at every corner.

At 7cb3571 the extracted cell woke in 19.49 us at ss_cold and 19.37 us at
ss_hot. The output common mode slewed up from vss on M4's surplus current
for nearly 2 V, and the booster drain vd2a settled with the tail and vdl
with a time constant of about 3.7 us at ss_hot. That time constant came from
the booster capacitors, not from the vd2 line or the drain-reference follower
(design failure note "Wake-up with 2.5 % of margin at the slow corners"). Two
changes brought the time down:

- CBA and CBB are returned to the tail instead of vss. The booster's output
  must follow the tail while it settles, and the capacitor's far plate now
  moves with the tail, so the booster no longer recharges it. The capacitor
  closes a path from the booster's output through the tail and the follower
  back to its reference input, which costs phase margin at 1.2 pF (59.8 deg
  at ff_cold). At 1.8 pF the margin is 68.8 deg and the wake-up fastest of
  the sizes tried (1.2, 1.8 and 2.4 pF).
- Wake-up clamps on the ladder nodes: an NMOS follower from vdd with its gate
  at vcm on each node side. While vcm rises they lift the nodes to about a
  threshold below it, so M4 slews only the last volt. Their widths are 1 um
  for each cell output on the node (5, 3 and 2 um at L = 1 um). With 1.2 pF
  booster capacitors, clamps of 1 um on every node gave 15.38 us at ss_hot
  against 15.18 us (run by hand). In use they are
  off: at ff_hot they sit 0.95 V below threshold at rest and 0.66 V at the
  peak of a 1 Vpp input (operating point of the wakeup deck, run by hand).

The wake-up time at each corner, from the extracted cell, is given below.
Before is the circuit at 7cb3571: ss_cold and ss_hot from ``signoff sim -j 1
--samples 0 signoff/novagm.toml wakeup``, the other corners from the same
deck's wake-up transient run by hand with ngspice. After is ``signoff sim -j
1 --samples 0 signoff/novagm.toml wakeup --corner CORNER`` at bb80a47.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before (us)
     - Last band before
     - After (us)
     - Last band after
   * - tt
     - 16.69
     - vd2a
     - 12.01
     - vd2b
   * - ss_cold
     - 19.49
     - output CM
     - 14.30
     - output CM
   * - ff_hot
     - 15.43
     - tail
     - 10.78
     - vd2a
   * - ss_hot
     - 19.37
     - vd2a
     - 14.82
     - vd2a
   * - ff_cold
     - 14.22
     - vd2a
     - 10.08
     - supply current

On the schematic the wake-up at ss_cold is 13.47 us, the output common mode
last (``--schematic``, same commit). The other rows that the change touches moved as follows, each
at its worst corner of the extracted run at 11a2b74 and rerun with ``signoff
sim -j 1 --samples 0`` at bb80a47.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Before
     - After
   * - booster_pm (deg)
     - ff_cold
     - 70.49
     - 68.75
   * - cmfb_pm (deg)
     - ff_hot
     - 60.31
     - 60.46
   * - hd3 (dBc)
     - ss_cold
     - -42.66
     - -42.60
   * - noise (uV)
     - ff_hot
     - 103.3
     - 103.26
   * - supply_current (uA)
     - tt
     - 91.48
     - 91.48
   * - pd_current (nA)
     - ff_hot
     - 4.12
     - 4.16

The booster margin is now 68.8 to 76.5 deg over the five corners. The cell's
area grew from 87,186 to 91,535 um^2, because each booster capacitor is now
four squares of 17.32 um.

Deviations from the plan
------------------------

The tail replica under the M2 replica in bias_core is an rhigh resistor
(about 166 kohm) rather than two tail units. Two diode-connected units put the
replica's source at 0.66 V and vcm at 2.24 V, which left too little room for
the PMOS load at 3.0 V. The resistor sets the cells' tail node to about
0.28 V, which keeps 0.19 V of saturation margin on MG6 at tt.

The power-down complement of en is made by one CMOS inverter inside
bias_core. It acts only as a switch driver and holds no state.

Crossings
---------

The block benches were run once, outside CI, at four crossings of the
ranges that no locked corner covers. The crossings are corners of their own
configuration, signoff/crossings/crossings.toml, which holds no rows and lies
outside the folder that CI runs. A corner added to signoff/novagm.toml would
put every row at it, and ``--at`` can't set the passives, because signoff
accepts a parameter only where the deck uses it. You run one crossing with,
for example,
``signoff sim -j 1 --samples 0 signoff/crossings/crossings.toml gm --corner ss_3v0_cold``.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Supply, temperature
     - res, cap
   * - ss_3v0_cold
     - ss
     - 3.0 V, -20 C
     - typ, typ
   * - ff_3v0_hot
     - ff
     - 3.0 V, 85 C
     - bcs, bcs
   * - ss_passives_bcs
     - ss
     - 3.0 V, -20 C
     - bcs, bcs
   * - ff_passives_wcs
     - ff
     - 3.6 V, 85 C
     - wcs, wcs

Every run finished without an ngspice error. The worst value of each bench
is given, over codes, nodes and shifts. The booster and cmfb rows were run
again on the present circuit (commit d227cbb, with the error amplifier
resized for the extracted CMFB margin, schematic netlists, ngspice on KLU and
without rshunt); the other rows are from the circuit before that change
and before the power-down switches were added, run with rshunt. The error
amplifier does not enter what they measure, and the switches are off in
operation; they were not run again. The headroom rows are from the
closed-loop bench with the bias_core of the headroom fix, and the input_cm
rows were run again with it too (``signoff sim -j 1 --samples 0
signoff/crossings/crossings.toml BENCH`` at commit 8cff9c3, schematic). The
lower vcm of that fix took the largest gain change over the input
common-mode window from 0.062 to 0.034 dB.

.. list-table::
   :header-rows: 1

   * - Bench
     - ss_3v0_cold
     - ff_3v0_hot
     - ss_passives_bcs
     - ff_passives_wcs
   * - gm: Gm at codes 0, 16, 31 (uS)
     - 0.588, 1.192, 2.124
     - 0.459, 0.916, 1.608
     - 0.588, 1.191, 2.119
     - 0.463, 0.923, 1.620
   * - gm: lowest Adc (dB)
     - 95.5
     - 92.7
     - 95.5
     - 95.9
   * - headroom: M3 high side (V)
     - 0.219
     - 0.342
     - 0.313
     - 0.768
   * - headroom: M4, MG6 (V)
     - 0.192, 0.130
     - 0.138, 0.063
     - 0.144, 0.107
     - 0.229, 0.116
   * - headroom: M2 low input triode (V)
     - 0.009
     - 0.108
     - 0.008
     - 0.108
   * - vd2_swing: code 31 (mVpp)
     - 23.9
     - 9.3
     - 23.9
     - 9.6
   * - input_cm: fc at codes 16, 31 (kHz)
     - 12.09, 21.34
     - 10.27, 17.98
     - 13.40, 23.64
     - 8.49, 14.84
   * - input_cm: gain change over -60..+30 mV (dB)
     - 0.012
     - 0.033
     - 0.020
     - 0.034
   * - booster: phase margin (deg)
     - 78.7
     - 78.5
     - 77.4
     - 80.7
   * - cmfb: phase margin (deg)
     - 75.5
     - 70.9
     - 73.0
     - 75.7

Every block works at the crossings. Before the headroom fix the high-side
cascode M3 left saturation by 0.11 V at code 31 of ss_3v0_cold (commit
6ed9522), as it did at the locked slow corners. With the fix it keeps
0.22 V there, and the row m3_headroom holds it at every locked corner
(section Operating point). The M2 triode margin
at the low input is 0.01 V on the slow crossings and -0.019 V at ff_cold on
the schematic, which is the HD3 case of the cold corners. fc stays inside the trim range on
both passive crossings, so trim_reach_low and trim_reach_high are not at
risk there.

.. list-table::
   :header-rows: 1

   * - Bench
     - Seconds per crossing
   * - gm
     - 11 to 19
   * - headroom (closed loop, with the macro's trim search)
     - 42 to 54
   * - vd2_swing
     - 14 to 24
   * - input_cm
     - 37 to 63
   * - booster
     - 6 to 12
   * - cmfb
     - 154 to 171

Extraction
----------

Every row simulates gm_cell's extracted layout in the ladder; bias_core and
trim_dac stay schematics. The netlist is the project's own
(``make pex``): Magic's flat, capacitance-only extraction with the sign-off's
settings, in which layout/pex.py hands each rhigh body's capacitance to its
resistor's ends and joins each chain of 40 stripes into four sections. Magic
reports every rhigh body as a net that only capacitors touch, which leaves the
ladder with no DC operating point once rshunt is gone (design failure note
"Extracted ladder with no DC operating point"). The sign-off still runs
Magic's own extraction for LVS and compares the project's netlist with the
schematic and with Magic's capacitance. Inner nets that benches probe are
labelled in the layout, so they keep the schematic's names.

ngspice runs with KLU (``klu`` in [spice] options). On the codes deck of
the extracted filter at tt (code 16 and code 0, one ``op`` each, run by hand
with ngspice outside the sign-off), KLU gave the same operating point to
1e-9 V and took 5.5 against 7.7 s for each. Every operating point of the whole
filter still needs ngspice's dynamic gmin stepping, on the schematic too.
Nodesets of every node from a converged point made it slower, not faster.

KLU has two limits. ngspice's .noise does not run on it, so the noise and
noise_breakdown decks choose Sparse 1.3 (``.option sparse``). And at ss_cold
the power-down operating point of the wakeup and function decks failed
gmin and source stepping on KLU and converged only by ngspice's transient
fallback (run ``signoff run signoff/novagm.toml`` at commit 2f93dd2). On
Sparse, wakeup's power-down point converges in DC at ss_cold (19.18 us), so
the wakeup deck chooses Sparse too. The function deck stays on KLU: on Sparse
its ss_cold run had not finished after 9 minutes, against 107 s on KLU. Its
fallback remains at ss_cold and is harmless to the figure: the deck holds
power-down for 20 us before en rises, so the state that it measures is
reached in the transient, and its rejection at ss_cold (42.1 dB) lies with
the other corners' 42.3 to 42.9 dB.

Model
-----

The model in src/novagm/model.py is the ladder's nodal matrix ("Optimisation
Method for Continuous CMOS Filters", sections 2.1.4 and 2.2.3). Each of the
ten units is a transconductor Gm(s) = Gm / (1 + s/wp) with an output
conductance Gm/Adc (section 2.3.1), an input capacitance Cin and an output
capacitance Cout, and each node carries its own capacitors. The unit
connections are read from spice/ladder.spice, so node 1 sums five unit
outputs and four unit inputs, node 2 three and two, and node 3 two and two.
With infinite Adc and no parasitic pole the matrix gives the Butterworth
response with fc = Gm/(2 pi Cu) exactly, and Adc alone moves the DC gain by
1/(1 + 3.75/Adc) (tests/test_model.py).

The ``model`` bench takes every parameter from block simulations at the
corner that it runs at:

- One gm_cell on bias_core and trim_dac, driven at its inputs with its
  outputs held at a buffered copy of vcm, and a second cell on the same bias
  driven at its outputs. One AC run at 1 and 100 kHz per code gives Gm and
  the output conductance from the real parts at 1 kHz, Cin and Cout from the
  imaginary parts at 100 kHz, and the parasitic pole from the phase of Gm at
  100 kHz. All codes share one ngspice session.
- The ladder's own capacitors, hold switches and wire loads, copied from
  spice/ladder.spice with the cells left out and each node driven on its
  own, so the kit's cap_cmim corner and the hold switches' junctions count.
  The 2 pF load per output is read from the fixture.
- The cell's .noise at the code that the model picks, as an input-referred
  density fitted to S(f) = Sw + Kf/f from 100 Hz to 10 kHz. Each unit's
  noise enters its output node as Gm vn, and the model refers the output
  noise back to the input (section 2.2).

In the 20 kHz range the model drops the range_switch sections from their
nodes. Each section's capacitance is read from the cap_cmim pair inside
range_switch in the netlist under test and simulated on its node with ideal
switches, so the cap corner counts. The closed gates add about 22 fF to a
7.8 pF section and an open section leaves about 3 fF across its node, which
the model leaves out (about 0.2 % and 0.1 % of fc). These two figures are
from block decks of one section's schematic at tt, run by hand and not kept. The noise band is then
100 Hz to 20 kHz.

The trim procedure of src/novagm/trim.py then runs on the model's levels at
10 kHz and 1 kHz (20 kHz and 2 kHz in the 20 kHz range), and the bench compares the model's fc with the filter's on
transistors (an AC run of the whole filter) at codes 0, 16 and 31 and at the
picked code. The table is from the extracted run (``signoff run -j 4
signoff/novagm.toml`` at commit 11a2b74, model rows and the model bench's
log).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code picked on the model
     - Model fc at it (kHz)
     - Transistors at it (kHz)
     - Worst fc error (%)
     - Thesis law at codes 0, 16, 31 (%)
     - Model noise (uV)
     - Transistor noise (uV)
   * - tt
     - 15
     - 9.791
     - 9.770
     - 0.77 at code 0
     - -8.0, -8.1, -8.4
     - 100.7
     - 91.4
   * - ss_cold
     - 15
     - 10.049
     - 10.036
     - 0.45 at code 0
     - -11.6, -11.1, -9.5
     - 84.0
     - 82.0
   * - ff_hot
     - 17
     - 10.134
     - 10.111
     - 1.18 at code 0
     - -5.4, -5.7, -7.2
     - 116.6
     - 103.3
   * - ss_hot
     - 24
     - 9.915
     - 9.892
     - 1.11 at code 0
     - -2.9, -4.1, -6.4
     - 92.3
     - 88.2
   * - ff_cold
     - 8
     - 10.077
     - 10.068
     - 0.43 at code 0
     - -13.6, -12.4, -9.8
     - 108.9
     - 102.6

The model picks the same code as the transistors' trim at four corners and
one code lower at tt. The thesis law Gm = 0.5 gm2sat (1 - sqrt(x)), with x
and gm2sat read from bias_core's M0 and its M2 replica, reads 3 to 14 % low,
so the model uses the simulated Gm and prints the law only as a check. The
largest fc error is at code 0, where the cell's parasitic pole is lowest
(about 560 to 760 kHz against 1.3 to 2 MHz at code 16). On the schematic the
model agrees within 0.62 % (``signoff run -j 4 signoff/novagm.toml -D
view=schematic -D gm_layout= -D gm_extracted=`` at commit 11a2b74). The
table was not made again after the wake-up and headroom changes. The
extracted run at commit 437e8ce gives model_agreement 0.38 % at tt and
0.65 % at ff_hot, its worst, and the model picks code 16 at tt (README
results table).

The model's noise reads 2 to 13 % above the noise row, and its passband gain
is 0.001 dB against 0.009 dB on transistors. The fit of a single flicker
slope to the cell's density leaves up to 14 % error across the band, and the
model has no term for the common-mode offset that moves the transistors'
passband gain (section "Output common mode"). Neither figure is a row of
the model, and neither has been pursued further.

The model's own row, model_reach_high, holds the model's fc at code 31 from
the ``model_codes`` bench, block simulations at codes 0, 16 and 31 alone.
Its fault (tests/faults/trim_msb_half_units.patch, the MSB of trim_dac
built from eight units in place of sixteen) moves that figure to 9.55 kHz at
ss_hot (``signoff sim signoff/novagm.toml model_codes --corner ss_hot`` on a
patched copy), so the model follows the DAC as drawn.

Records too long for CI run on the model with ``make records`` and are
committed in doc/records, each headed by the command and runs that made it:
the six-tone trim on 1000 parts per corner with each unit's Gm drawn at the
sigma of the two-cell mismatch samples (trim_parts.csv), fc against
temperature at the code trimmed at 27 C (fc_temperature.csv), and the
model's input noise density from 10 Hz to 100 kHz (noise_density.csv).
In the records made at commit 6b25407, every one of the 1000 parts at each
corner trims to within 10.0 kHz +-3 % (9.76 to 10.19 kHz, Gm sigma 0.51 %
per cell from the samples of the extracted run at 437e8ce), and fc at the
code trimmed at 27 C moves by +17.7 % at -20 C and -16.7 % at 85 C, in line
with the row fc_drift, +17.9 % at -20 C on the schematic at commit 8bc8348.
The filter must therefore be trimmed at the temperature of use, or the
temperature dependence of Gm compensated, which the specification does not
ask for.

CI budget
---------

CI runs pytest, then ``signoff run`` on signoff/gm_cell.toml and on
signoff/novagm.toml. On a clean clone at commit a3a667a, with an empty HOME,
``.ci/run`` took 33.2 minutes of wall time on eight cores and 216.8
CPU-minutes of user time (1.4 of system time), timed with ``time``, against
the budget of 30 minutes and 180 CPU-minutes. Both configurations ended
SIGNOFF PASS. pytest took 14 s, signoff/gm_cell.toml under a minute, the
spec check of signoff/novagm.toml 1566 s and its five faults 399 s. The
budget is missed by 3.2 minutes and 37 CPU-minutes, and stands in
signoff/pending (design failure note "CI over its budget with the second
range"). The table gives the time of each bench in that run, summed over its
runs from the files that each run wrote: 203.7 minutes in all. Eight runs
share eight cores, so each run is slower than alone.

With the same benches, ``.ci/run`` on a clean clone at commit 1723faf, with an
empty HOME, took 26.0 minutes of wall time and 171.0 CPU-minutes of user time
(0.7 of system time), timed with ``time``. That is within the budget. Both
configurations ended SIGNOFF PASS. pytest took 12.5 s, the spec check of
signoff/novagm.toml 1278 s and its five faults 256 s. The three runs before it,
at a3a667a, a350b5d and 8dc221f, took 33.2 to 34.2 minutes and 216.8 to 230.1
CPU-minutes. The spread between runs of unchanged benches is therefore larger
than the 9 CPU-minutes of margin, and the item stays in signoff/pending.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes
   * - codes (5 corners and 20 mismatch samples, 32 AC analyses each)
     - 25
     - 40.4
   * - trim (15 in the 10 kHz range, 5 in the 20 kHz range)
     - 20
     - 33.3
   * - function (5 in each range)
     - 10
     - 27.9
   * - wakeup (5 in each range, Sparse)
     - 10
     - 23.4
   * - hd3 (10 in the 10 kHz range, 5 in the 20 kHz range)
     - 15
     - 19.6
   * - response
     - 25
     - 12.3
   * - noise (5 in each range, .noise on Sparse)
     - 10
     - 8.6
   * - reach (20 kHz range)
     - 5
     - 7.3
   * - headroom (trim search on the macro, then the lone cell)
     - 5
     - 6.6
   * - model (5 in each range)
     - 10
     - 6.5
   * - range_change
     - 5
     - 6.0
   * - pd_current (range at 0, vdd/2 and vdd)
     - 15
     - 2.8
   * - offset, cmfb, supply, drift, gm_pair, model_codes, booster, range_switch
     - 66
     - 9.0
   * - the five faults (function at tt, response, cmfb and model_codes at five corners, reach at tt, each after a rebuild)
     - 17
     - 6.7 of wall time

Four changes made room for the second range. codes and findcode.ctl alter
the trim sources in place between codes, where alterparam and reset parsed
the whole extracted macro again for every code: one codes run at tt took 92 s
of one thread against 146 s, with the same fc at every code (``signoff sim
-j 1 --samples 0 signoff/novagm.toml codes --corner tt`` on the extracted cell
at commit a9bb0fa, and a trial deck with the sources altered). noise runs its
search on KLU and only .noise on Sparse: 73 s against 291 s at ss_cold on the
extracted cell, with the same 81.202 uV (a trial deck by signoff sim against
the sign-off run at commit c01378b). wakeup reads the power-down current only hot and the
code-31 supply current only at room temperature, where their rows are judged,
and the 20 kHz range's wake-up runs the wake-up alone. The range fault is
judged at tt, because a fault's runs are made one at a time.

Every operating point of the macro still needs ngspice's dynamic gmin
stepping, on the schematic as on the extracted cell, and costs about 2.5 s of
one thread on the extracted cell. That sets the time of codes (32 operating
points a run) and much of trim, response and hd3. An operating point that
converges by Newton's method from a defined start would cut those benches the
most, and was not tried.

The headroom bench takes about a minute of one thread per corner, because
every operating point solves the whole macro beside the lone cell. The cmfb
and booster sweeps start at 1 mHz, so that the sign of the loop gain is read
below the CM loop's dominant pole, which doubles their points and costs
under a minute in all.

Three earlier changes shortened the extracted runs. The project's
extraction joins each chain of 40 resistor stripes into four sections, which
took the response deck at tt on the extracted cell from 65 to 38 s of one
thread (run by hand with ngspice). KLU took one operating
point of the extracted filter from 7.7 to 5.5 s. And the extracted ladder no
longer needs gmin stepping through 820 floating body nets, where the first
extracted response run was stopped after 447 s.

The codes deck saves only v(outp) and v(outn) and frees each sweep's plot
once its fc is read. One run at tt on the extracted cell (``/usr/bin/time -v signoff
sim -j 1 signoff/novagm.toml codes --corner tt --samples 0``) took 159 s of
wall time with a peak of 3.49 GB in ngspice at commit 7cb3571, and 137 s with
a peak of 72 MB at commit 4342357, with the same fc at every code.
