Design review
=============

The plan was reviewed before design by reading and hand calculation. Each
finding below was worked as a failing case, the plan was changed, and the
last column names the run that covers it. Runs marked "tt now" have been run
at the typical corner only. Their other corners are run by ``signoff run``
but are not yet closed, and stand on the pending list.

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
       corner. ``vd2_swing`` (gm_cell, 0.25 V peak per side) at tt now,
       ff_cold pending.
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
     - ``headroom`` at tt now, with the output at vcm + 0.29 V. ss_hot and
       ss_cold pending.
   * - R5
     - With floating nodes and a CMFB that steers part of M4's current, the
       output common mode takes 12 to 22 us to return.
     - high
     - The ladder holds every node at vdd in power-down. The CMFB drives the
       whole M4 current. The vcm buffer has a start-up kick.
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
     - ``trim`` at every corner, with ``gm`` for Adc. ff_cold pending.
   * - R8
     - The input common-mode sensitivity is -dV/Vov_sat, and no window was
       stated.
     - medium
     - The window is measured and goes into the datasheet.
     - ``input_cm`` (response at vcm - 60 mV and vcm + 30 mV) at tt now,
       code 31 at ss_cold pending.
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
