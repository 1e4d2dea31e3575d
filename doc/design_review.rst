Design review
=============

The plan was reviewed before design by reading and hand calculation. Each
finding below was worked as a failing case, the plan was changed, and the
last column names the run that covers it. Rows judged at every corner are run
by ``signoff run signoff/novagm.toml``, and the block benches named here were
run by hand with ``signoff sim``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A plain cascode lets VD2 follow M1's gate-source voltage under the
       signal current, which alone brings HD3 to -40 dBc at ff_cold.
     - high
     - Each M1 is a regulated cascode. A PMOS-input booster per side holds
       VD2 at the vd2 line.
     - ``hd3`` at every corner, trimmed code and code 0. ``booster`` at every
       corner. ``vd2_swing`` (gm_cell, 0.25 V peak per side) at tt and at
       ff_cold, where VD2 swings by 6.6, 12.0 and 29.7 mVpp at codes 0, 16
       and 31 (``signoff sim -j 1 --samples 0 --schematic signoff/novagm.toml
       vd2_swing --corner ff_cold`` at commit 8cff9c3).
   * - R2
     - The Gm budget used the ss_cold overdrive, so a 10 pF Cu put code 16
       near 8 kHz. Thermal noise was under-estimated.
     - high
     - ID2sat = 1.70 uA. Cu = 15.72 pF from the simulated Gm at tt.
     - ``gm`` at codes 0, 16 and 31 at tt. ``noise`` at every corner.
   * - R3
     - With code 16 centred at tt, code 31 at ss_hot reaches only about
       12.5 kHz.
     - high
     - Trim range at tt from 5.21 to 18.27 kHz, with 10 kHz at code 16 near
       the log centre.
     - ``codes`` at every corner, printing fc at codes 0 and 31.
   * - R4
     - At ss_hot the stack needs more than 3.0 V at the highest code that
       the trim picks.
     - high
     - vcm set by an M2 replica over a tail-headroom resistor (VS about
       0.28 V), M3 wide in its own well, PMOS stack within 0.5 V.
     - ``headroom`` at every corner, one cell with its CM loop closed and the
       output at vcm + 0.29 V, at the trimmed code and code 31, own row
       ``m3_headroom`` (H3).
   * - R5
     - With floating nodes and a CMFB that steers part of M4's current, the
       output common mode takes 12 to 22 us to return.
     - high
     - The ladder holds every node at vss in power-down, and clamps from vdd
       with their gates at vcm lift the nodes while vcm rises (H4). The CMFB
       drives the whole M4 current. The vcm buffer has a start-up kick.
     - ``wakeup`` at every corner, code 0, nodes held at vdd and started
       at vss.
   * - R6
     - A probe in one cell of a shared node reads the parallel loops, and a
       lone cell with the whole 2 pF load reads other nodes high.
     - medium
     - The ``cmfb`` bench opens one cell on each node's own share of the
       load.
     - ``cmfb`` at every corner, codes 0 and 31, worst node.
   * - R7
     - The 1 kHz reference taken at code 16 is wrong at another code when
       Adc differs between codes.
     - medium
     - Adc is 72 dB or more at every code, so the loss differs by less than
       0.01 dB.
     - ``trim`` at every corner (row ``fc_trimmed``), with ``gm`` for Adc.
   * - R8
     - The input common-mode sensitivity is -dV/Vov_sat, and no window was
       stated.
     - medium
     - The window is measured and goes into the datasheet.
     - ``input_cm`` (response at vcm - 60 mV and vcm + 30 mV, codes 16 and
       31) at tt and at ss_cold, where the gain moves by 0.014 dB at code 16 and 0.007 dB at code 31,
       and fc by under 0.01 % (``signoff sim -j 1 --samples 0 --schematic
       signoff/novagm.toml input_cm --corner ss_cold`` at commit 8cff9c3).
   * - R9
     - A bias within 2 % judged on a gate voltage hides a tail current 19 %
       low.
     - medium
     - Wake-up judges currents (a tail, ID2, ID0, the output replica), vcm
       and the output common mode against an operating point with en high.
     - ``wakeup`` prints the settling time of each.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - No pin lay inside the CMFB or booster loops, so a probe at the
       outputs read 1 + 2L and passed a loop with 39 degrees of margin.
     - high
     - gm_cell has loop-break pin pairs at M4's gates (cmfb_out, cmfb_in)
       and at each M1 gate (boost_a_out, boost_a_in, boost_b_out,
       boost_b_in). The ladder joins them by wire, and the layout must do
       the same.
     - ``cmfb`` and ``booster`` inject there by Tian's method with the
       node's load share attached.
   * - S2
     - Parallel CMFB loops on one node amplify their offset differences onto
       the M4 gates, and HD3 was never run with mismatch.
     - medium
     - The error amplifier is diode loaded and drives M4 through a 2:1
       mirror, so the gain from sensed common mode to M4's gate is about 1.
     - Own row ``hd3_mismatch``, five samples at tt.
   * - S3
     - The exported vcm pin had no load limit and a source resistance of
       about 300 kohm.
     - medium
     - vcm is buffered by a PMOS follower pair (about 46 kohm at code 16)
       with a start-up kick. The pin takes up to 20 pF and no DC current.
     - Every bench loads vcm with 20 pF, ``wakeup`` included.
   * - S4
     - Trimming with 2 pF per side and using the part unloaded moves fc by
       1.6 %.
     - medium
     - The output load is 2 pF within 10 % per side, the same in trim and
       in use.
     - ``trim`` checks fc at the picked code with 1.8 pF and 2.2 pF per
       side.

Review of the first cut
-----------------------

The first cut was run from a clean clone, and its results were reviewed row
by row. F1 to F8 are the findings of that review, and G1 to G5 the findings
on the plan for drawing gm_cell and building the model. Each run is named in the last column. The
figures are from the schematic unless the column says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - Noise was 179 uV at tt and up to 206 uV at ff_cold, against 120 uV.
       M4 carried 38 % of the noise power, the booster mirror 28 %, the
       booster inputs 22 % and M2 12 %.
     - high
     - M4 at 4/8 with 4.8 pF CM compensation, booster inputs 8/8, mirror
       1/32, tail current four times higher, 1.6 pF booster capacitors (now
       1.8 pF returned to the tail, for wake-up, see H4). On
       the extracted cell the noise is 94.7 uV at tt and 102.8 uV at ff_hot,
       its worst corner (``signoff run signoff/novagm.toml``, commit d227cbb).
       At ff_cold M4 carries 33 %, the booster 48 % and M2 19 % (schematic).
       The 80 uV stretch is not met.
     - ``noise_breakdown`` at tt and ff_cold, ``noise`` at every corner.
   * - F2
     - The booster's input noise reaches the input multiplied by
       gd2/gm2 = sqrt(x)/(1 - sqrt(x)), so the low codes that the fast corners
       trim to are the noisiest.
     - medium
     - Covered by the F1 sizing. At tt the noise is 337 uV at code 0 and
       49 uV at code 31, so a part is noisier the lower its trimmed code.
     - ``noise_breakdown`` prints the noise at codes 0 and 31.
   * - F3
     - The cmfb, booster and wakeup operating points converged only by
       ngspice's transient fallback.
     - high
     - The cmfb and booster benches give the open differential output a DC
       path of one resistor per node share, which the common-mode loop gain
       does not see. The power-down nodes are clamped (F4). With the
       extracted cell and the KLU solver, only the function deck at ss_cold
       still reports the fallback; the design notes (section Extraction)
       say why its figure is sound, and why wakeup runs on Sparse.
     - ``cmfb``, ``booster`` and ``wakeup`` at every corner.
   * - F4
     - rshunt gave every node 10 Tohm to ground and hid floating nets.
     - high
     - Every floating gm_cell and bias_core node is held by a switch in
       power-down, and rshunt is removed. The power-down operating point
       converges in DC at every corner. Without rshunt the extraction showed
       one more kind of floating net: Magic gives each rhigh body a net that
       only capacitors touch. The project's own extraction hands that
       capacitance to the resistor's ends (design failure note "Extracted
       ladder with no DC operating point").
     - ``wakeup`` at every corner, the power-down transient first.
   * - F5
     - The power-down current was averaged inside its settling.
     - medium
     - Power-down is held 4 ms in its own transient with microsecond steps,
       and the current is printed only when its last two milliseconds agree
       within 1 %. It reads 0.05 nA at tt and 3.9 nA at ff_hot.
     - ``wakeup``, figures ipd_na and ipd_drift_pct.
   * - F6
     - HD3 was -38.7 dBc at ff_cold code 0. The tail node of the M2 pair
       ripples at twice the signal frequency, and with the drains held at an
       absolute voltage the ripple reached VDS.
     - high
     - The booster reference follows the tail, vdl = vd2 + tail - vtr, by a
       differential-difference follower in each cell. On the extracted cell
       HD3 was -46.1 dBc at tt and -41.5 dBc at ff_cold, the worst corner,
       and -45.7 dBc in the worst of the hd3_mismatch samples (commit
       d227cbb). The follower's gain was 0.87, so 13 % of the ripple still
       reached VDS. With its feedback pair at W/L 2/3 the gain is one, and
       HD3 at ff_cold is -43.0 dBc on the extracted cell, which meets the aim
       of 3 dB of margin there (``signoff sim -j 1 --samples 0
       signoff/novagm.toml hd3 --corner ff_cold``; failure note "Drain-reference
       follower gain below one").
     - ``hd3`` at every corner, trimmed code and code 0, and
       ``hd3_mismatch``.
   * - F7
     - The passband gain was 0.19 dB at tt because Gm followed the input
       common mode, and the node common modes sit 8 mV above vcm.
     - medium
     - The same follower makes VDS of M2 independent of the input common
       mode. On the first layout the gain was 0.04 dB at tt. After the error
       amplifier was resized for the extracted CMFB margin it is 0.11 dB at
       tt, 0.19 dB at ff_hot and 0.30 dB in the worst of 20 mismatch samples
       on the extracted cell (commit d227cbb). The rise came from the output
       common mode, which the CM loop holds 19 to 72 mV above vcm, while
       Gm fell by 1 % for every 30 mV of input common mode, because the
       follower's gain was 0.87 (F6). At unit gain Gm moves by 0.2 % at most
       for 30 mV (``cm_offset`` at the five corners, design notes, section
       Output common mode), and the gain at ff_hot is 0.01 dB on the
       extracted cell (``signoff sim -j 1 --samples 0 signoff/novagm.toml
       response --corner ff_hot``). The offset itself is the error
       amplifier's and is left. Gm of two cells on one bias differs by 1.2 %
       (sigma) at code 16.
     - ``response`` with ``passband_gain_mismatch``, and the own row
       ``gm_pair_mismatch`` on 20 samples.
   * - F8
     - fc at a fixed code moved 2.2 to 2.6 % from 3.0 to 3.6 V, from the
       channel-length modulation of MNB in bias_core and MFC in trim_dac.
     - high
     - Both mirrors are cascoded. fc at code 16 moves by 0.09 to 0.23 %.
     - Own row ``fc_supply`` from the ``supply`` bench at every corner.
   * - G1
     - A CMFB fault that patches only the schematic is not simulated once
       the layout key is in.
     - high
     - The fault patches the schematic and the layout script alike, and its
       build draws and extracts again.
     - The faults check of signoff/novagm.toml with the layout key.
   * - G2
     - Probes of gm_cell's devices vanish in the extraction.
     - high
     - wakeup judges labelled inner nets of the first Gin cell (tail, vd2a,
       vd2b, c4a, c4b, bta, btb, cmr, vdl) in bands equal to their shift for a
       2 % higher reference current, bias_core's currents and the supply
       current. The layout labels every inner net on its first track, so the
       extraction keeps these names. headroom reads its margins from twin
       devices driven from these nets (H3), so it runs on the extraction
       too.
     - ``wakeup`` on the extraction.
   * - G3
     - A kind-analog row fails while its bench holds a listed cell without
       layout.
     - medium
     - The kind-analog row's bench holds gm_cell alone, biased from kit
       devices fed by the 2 uA reference.
     - signoff/gm_cell.toml at tt and two extreme corners.
   * - G4
     - The thesis law Gm = 0.5 gm2sat (1 - sqrt(x)) reads 8.0, 8.1 and 8.4 %
       below the simulated Gm at codes 0, 16 and 31 at tt on the extracted
       cell, which alone would miss the model's 4 % agreement.
     - high
     - The model takes Gm, Adc, the parasitic pole and the cell's input and
       output capacitance at each code from a block simulation of gm_cell on
       bias_core and trim_dac, and prints the law beside it with its error,
       x and gm2sat from bias_core's M0 and its M2 replica. The law serves
       as a check only. The model's fc is within 0.43 to 1.18 % of the
       filter's on the extracted cell (``signoff run -j 4
       signoff/novagm.toml`` at commit 11a2b74, five corners) and within
       0.07 to 0.62 % on the schematic (the same run with ``-D
       view=schematic``). The law's errors above are from the extracted
       run at tt.
     - ``model`` at every corner (prints ``gm_law_error_pct_code0``, 16 and
       31, and ``fc_error_pct``), ``signoff sim signoff/novagm.toml model
       --corner ss_hot`` while it was built.
   * - G5
     - Each step adds CI time.
     - medium
     - Power-down has its own short transient, faults aim at short benches,
       the project's own extraction keeps four sections of each resistor
       chain, ngspice runs on KLU where it can, and each addition was timed
       (design notes, section CI budget). The model's block decks share one
       ngspice session across codes and take one AC per code, so one
       ``model`` run takes about 25 s on the extracted cell (``signoff sim
       signoff/novagm.toml model --corner ss_hot``, 26 s). Its fault is aimed at the shorter
       ``model_codes`` bench, codes 0, 16 and 31 from block simulations
       alone, about 4 s a corner.
     - ``.ci/run`` on a clean clone.

Review of the built filter
--------------------------

The built filter at commit 7cb3571 was reviewed by reading its netlists,
benches, layout script and records, and by running its CI on a clean clone.
H1 to H7 are its findings. Each row names the test or run that now covers
it, with figures from the extracted cell unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - H1
     - ``wakeup`` timed each band by its last crossing and never looked at
       the end of the window, so a net that passed through its band and then
       left it for good read as settled when it left.
     - high
     - The band logic is one file, benches/wakeup_bands.ctl, which reads every
       error again at the end of the window. A band outside at the end, one
       that never crossed its edge, or one with no vector is named, and the
       bench then prints no t_wake_us, so the rows fail (design failure note
       "Wake-up bench blind to a band left for good").
     - tests/test_wakeup_bands.py runs a PWL deck through the same file: a
       net that settles gives 13.00 us, one that leaves its band gives no
       figure and is named. ``wakeup`` at every corner.
   * - H2
     - ``cmfb`` and ``booster`` took 180 degrees plus the phase at the first
       falling unity crossing, with no check of the loop gain below it. A
       loop of the wrong sign read over 200 degrees and passed.
     - high
     - benches/margin.ctl requires the loop gain's real part at the lowest
       frequency to be above 1, takes the smallest margin over every unity
       crossing, and gives no figure for a reversed loop, a loop under 1 or
       a loop with no crossing. The sweeps start at 1 mHz, below the CM
       loop's dominant pole (design failure note "Phase margin bench that
       could not fail").
     - tests/test_loopgain.py on synthetic loops through ngspice (two-pole
       loop 51.90 degrees against 51.90 by hand, reversed, under 1, three
       crossings in both orders, Tian's expression in both polarities). The
       fault ``cmfb_inputs_swapped_pm`` on ``cmfb_pm``.
   * - H3
     - ``headroom`` held the outputs from the vcm pin with the CM loop open,
       so vcm and M4's current were not the filter's, and it read device
       probes that the extraction renumbers, so ``m3_headroom`` had no value
       on the extracted cell.
     - high
     - One cell with its CM loop closed, a floating source forcing only the
       output difference, at the trimmed code and code 31, with margins from
       twin devices driven from labelled nets (design failure note "Headroom
       bench with its common-mode loop open"). On that bench M3 read
       -0.244 V at ss_cold. bias_core now makes M3R and M3T M3 units, RTR is
       rppd, RC is 45 um and M4R and M4T are 1.88 um wide, which meets the
       row at every corner, worst 0.023 V at ss_hot on the extracted cell
       (``signoff run -j 3 signoff/novagm.toml`` at commit 437e8ce, design
       failure note "High-side cascode out of saturation at 3.0 V").
     - ``headroom`` at every corner on the extracted cell, own row
       ``m3_headroom``. tests/test_headroom.py checks the twins against the
       device's own probe.
   * - H4
     - Wake-up was 19.49 us at ss_cold against 20 us, 2.5 % of margin.
     - high
     - The booster capacitors CBA and CBB go to the tail at 1.8 pF, and
       clamps from vdd with their gates at vcm lift the ladder nodes at
       enable (design failure note "Wake-up with 2.5 % of margin at the slow
       corners"). With the bias change of H3 the worst is 15.88 us at ss_hot
       on the extracted cell (``signoff run -j 3 signoff/novagm.toml`` at
       commit 437e8ce).
     - Own row ``wakeup_margin``, 16 us at every corner.
   * - H5
     - codes.sp saved every node of its 32 sweeps, 2.85 GB and 298 s a run.
     - medium
     - codes, findcode.ctl, response, hd3, function, supply, cmfb, booster
       and the model's filter deck save only the vectors they read, and the
       looping decks free each plot. One codes run at tt on the extracted
       cell peaks at 72 MB against 3.49 GB (``signoff sim -j 1 --samples 0
       signoff/novagm.toml codes --corner tt`` at commits 4342357 and
       7cb3571).
     - Design notes, section CI budget, from the clean-clone CI run.
   * - H6
     - A 733-line matplotlib renderer redrew the xschem sheets.
     - low
     - ``make schematic-png`` has xschem write each sheet's SVG and
       rsvg-convert make the PNG. The renderer and its tests are removed.
     - ``make schematic-png``.
   * - H7
     - The design notes gave a 2.4 pF CM capacitor and the old capacitor
       sides, R5 said the nodes are held at vdd, R1, R4 and R8 still said
       "tt now" and "pending", and the rhigh comments disagreed with the
       kit.
     - low
     - Corrected from the netlists. The kit's rhigh model takes 0.04 um off
       the width twice (in the subcircuit and in the model's xw), so RP and
       RN are 2.75 Mohm and RC 272 kohm at tt in ngspice (a DC sweep of each
       resistor alone). The review's 2.5 Mohm and 248 kohm take the width
       off once. RC is now 45 um, 146 kohm (H3).
     - Reading, and the resistor sweep above.

Review of the second range
--------------------------

The plan's section on the second range was reviewed before it was built, by
reading and hand calculation. P1 to P6 are its findings. Figures are from the
sign-off run of the extracted cell at commit 8bc8348 (``signoff run -j 4
signoff/novagm.toml``) unless the row says otherwise. P5 concerns the redrawn
gm_cell, which is later work.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - With range high, a search left at 1 kHz and 10 kHz reads a 20 kHz
       filter at code 16 only 0.07 dB down at 10 kHz, so every step moves
       down and the search ends at code 0 or 1. hd3, noise and function kept
       their 10 kHz range frequencies.
     - high
     - Every frequency of findcode.ctl, the trim and model commands, and the
       response, hd3, noise and function decks is a multiple of the deck
       parameter fscale = 1 + range. A deck without fscale stops (design
       failure note "Trim search without fscale").
     - tests/test_findcode.py runs findcode.ctl on an ideal ladder: the
       search left at 10 kHz walks a 20 kHz filter down to code 0, the scaled
       search finds code 21. Row range20_code_offset at tt: both ranges pick
       code 16. Row range20_fc_trimmed at every corner: 19.91 to 20.33 kHz.
   * - P2
     - Repeating every bench with range high would double CI, over its
       budget.
     - high
     - The 20 kHz range runs only what it adds: the trim, the reach deck (fc
       at codes 0, 16 and 31 and the procedure's code in both ranges, about
       70 s a corner), and no mismatch sweep. codes and findcode.ctl alter the
       trim sources in place rather than parse the macro again for every
       code (codes 95 s a run against 146 s at tt), noise searches on KLU and
       runs only .noise on Sparse (73 s against 291 s at ss_cold), and wakeup
       reads the power-down and code-31 supply currents only where their rows
       are judged.
     - .ci/run on a clean clone at commit a3a667a, timed with ``time``: 33.2
       minutes and 216.8 CPU-minutes, over the budget of 30 and 180. It stands
       in signoff/pending (design notes, section CI budget).
   * - P3
     - An NMOS tie to vcm sits in subthreshold at ss_cold, so an open plate
       keeps its charge for tens of milliseconds, and the series gates' NMOS
       halves turn off at a high vcm.
     - medium
     - The ties are PMOS, and the PMOS half of each series gate is 16/0.45 um,
       so that it meets 5 kohm alone at ss_cold (design failure note "Series
       PMOS of range_switch over its budget"). vcm at ss_cold is now 1.76 V, not
       the 1.98 V of the review, so the NMOS halves also conduct.
     - ``range_switch`` on the cell alone: the PMOS half alone 3.60 kohm at
       ss_cold, the whole gate 0.39 to 0.98 kohm at every corner, 9.3 fF at
       most left on a node pin, and a plate differential under 1e-5 mV 1 ms
       after opening from 0.58 V (581 mV with the ties removed).
   * - P4
     - The range change as first written could not fail, since the floating
       section carries no common-mode charge, and a range that never switched
       passed the function row.
     - medium
     - The range change is judged on the differential output against a run
       that stays in the new range, and the function row adds a 30 kHz tone in
       the 20 kHz range, 10.9 dB down within 2 dB there and 28.6 dB down in
       a range that never switched.
     - ``range_change`` in both directions with a 1 Vpp 2 kHz tone: the output
       common mode never leaves its 10 mV band, and the differential output
       settles in 101.9 to 105.0 us, 20 to 10 kHz being the slower direction.
       ``function`` with range high: the 30 kHz tone 10.85 to 11.58 dB down,
       the 100 kHz tone at least 42.4 dB below the 2 kHz tone.
   * - P5
     - M4 (4/8) and MEP (1.75/8) cannot share a drawn unit, and a unit that
       can be drawn changes the CMFB mirror ratio.
     - medium
     - MEP keeps its size, with M4's length and orientation, beside M4's
       row. The schematic is unchanged by the second range, and the drawing
       is redone with the compact gm_cell.
     - Open until the redrawn gm_cell: LVS in signoff/gm_cell.toml and the
       cmfb, wakeup and offset rows on its extraction.
   * - P6
     - Three range inverters with range floating or at mid-rail draw about
       10 uA, most of the supply current's margin and far over 200 nA in
       power-down.
     - medium
     - rangeb is the NAND of range and en in each section, so its NMOS path
       is open in power-down, and the datasheet requires a driven pin.
     - Row range_pd_current with range at 0, vdd/2 and vdd at every corner:
       8.2 nA at most, at ff_hot with range high. An inverter not gated by en
       drew 540 uA at tt with range at vdd/2 on the same bench.
