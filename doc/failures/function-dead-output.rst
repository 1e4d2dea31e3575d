Function bench passed a dead filter
===================================

With the CMFB error amplifier's inputs swapped (the planted fault
cmfb_inputs_swapped, on the extracted cell after the error amplifier was
resized), the common-mode loop latches and the filter passes nothing: the
1 kHz tone reaches the output 151 dB down. The function bench still read
34.6 dB of rejection on the schematic and 32.3 dB on the extracted cell,
above the 30 dB limit, because its figure was the 1 kHz level less the 50 kHz
level, and both residues fall together. The fault went uncaught
(``signoff run signoff/novagm.toml``, faults check, commit d227cbb).

The bench now charges any loss of the 1 kHz tone beyond 3 dB against the
rejection, so a healthy filter (passband within 0.5 dB) reads as before and
the faulted one reads -26.7 dB at tt (``signoff sim -j 1 --samples 0
signoff/novagm.toml function --corner tt`` on a patched copy). The same patch
is also judged by passband_gain, as the fault cmfb_inputs_swapped_gain, which
reads -71 to -90 dB under it at the five corners on the schematic.
