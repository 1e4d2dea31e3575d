Noise bench void on KLU
=======================

The first extracted run with ``klu`` in the sign-off's [spice] options gave
no noise figure at any corner: ngspice stops with "Noise simulation is not
(yet) supported with 'option KLU'" (``signoff run signoff/novagm.toml``,
commit 2f93dd2, extracted cell). The same run showed the transient-fallback
note for the wakeup and function decks at ss_cold, where the power-down
operating point failed gmin and source stepping on KLU.

The noise and noise_breakdown decks now set ``.option sparse`` after the
sign-off's options, which brings Sparse 1.3 back for that deck (94.7 uV at tt
on the extracted cell, the same deck run by hand). The wakeup deck does the
same and converges in DC at ss_cold (19.18 us). The function deck stays on KLU,
because on Sparse its ss_cold run had not finished after 9 minutes; its
remaining fallback is explained in the design notes, section Extraction.

With the drain-reference follower at unit gain, the noise deck's operating
point at ss_hot on the extracted cell failed gmin and source stepping on
Sparse too, and the transient fallback left the booster loop unsettled
(vd2a 10 mV under vdl, output common mode 2.016 V against 1.971 V in DC on
KLU). The noise read 81.0 uV there. With Sparse's relative pivot threshold
raised to 1e-2 (``.option sparse pivrel=1e-2``) the point converges in DC
and the noise at ss_hot is 88.2 uV, the other corners unchanged (``signoff
sim -j 5 --samples 0 signoff/novagm.toml noise``, extracted cell).
