Noise solver option undone by reset
===================================

To run the noise bench's code search on KLU and only .noise on Sparse, the
first trial set ``option sparse`` and then called ``reset``. Reset reads the
netlist's options again, so KLU came back and .noise stopped with "Noise
simulation is not (yet) supported with 'option KLU'" (trial deck at ss_cold
on the extracted cell, not kept).

The options are now set after the search's last reset. The bench reads the
same 81.202 uV at ss_cold as with Sparse throughout, in 73 s of one thread
against 291 s.
