Input noise of 348 uV
=====================

The first filter noise run gave 348 uV from 100 Hz to 10 kHz at tt. A
breakdown by device showed the booster's NMOS mirror (0.5/2, 1 um^2) to carry
about 70 % of it. The booster holds VD2 at the vd2 line, so its own input
noise lands on VD2 and reaches the output through M2's drain conductance,
which at code 16 is about 1.3 times the cell's Gm.

Three changes were tried, each run with ``signoff sim signoff/novagm.toml
noise --corner tt``:

1. Booster mirror at 1/8 with 200 fF on the M1 gate: 204 uV, booster phase
   margin 83 degrees.
2. Booster input pair at 2/4, keeping its VSG: 179 uV.
3. M4 at 4/8: 153 uV, but the larger gate area on the CMFB node cut the
   CMFB phase margin at tt to 44.5 degrees, so M4 went back to 2/4.

The noise stays at 179 uV against the 120 uV limit. M4 and the booster input
pair now share most of it, both mostly flicker noise. It stands on the
pending list.
