CI over its budget with the second range
========================================

The 20 kHz range adds its own rows at every corner: the trim, the reach deck,
hd3, noise, wake-up, function, the model, the range change and the power-down
current at three levels of the range pin. Before any saving, the first full
extracted run with these rows (``signoff run signoff/novagm.toml`` at commit
c01378b, eight jobs) took 31.6 minutes and 214 CPU-minutes, against 22.9 and
157.5 for the whole CI before the range.

Four savings were made, each with the same figures as before: codes and
findcode.ctl alter the trim sources in place rather than parse the macro again
for every code, noise searches on KLU and runs only .noise on Sparse, wakeup
reads the power-down and code-31 supply currents only where their rows are
judged, and the range fault is judged at tt. Two trials gave nothing:
running wakeup's operating points on KLU (434 s alone at ss_cold, against
522 s in the loaded full run, so no clear gain), and ngspice's noopiter option on the codes' operating
points (no difference beyond the spread of repeated runs).

.ci/run on a clean clone at commit a3a667a still took 33.2 minutes and 216.8
CPU-minutes, against 30 and 180, and the item stands in signoff/pending. Every
operating point of the macro needs dynamic gmin stepping, about 2.5 s of one
thread on the extracted cell, and that sets the time of codes and much of
trim, response and hd3. Not tried yet: an operating point that converges
without gmin stepping, one deck for the trim command's three AC checks, and
the 20 kHz range's function and hd3 transients at the 10 kHz range's time step
(half the steps, 50 points a period of the 100 kHz tone).

A later clean-clone run at commit 1723faf, with the same benches, took 26.0
minutes and 171.0 CPU-minutes, within the budget. Three runs before it were
over by 3 to 4 minutes and 37 to 50 CPU-minutes, so the spread between runs
is larger than the margin, and the item stays open.
