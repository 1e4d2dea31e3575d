Model bench sweep left in the 10 kHz range
==========================================

After the range branches were merged, the model bench with range high
stopped at its first transistor AC file: "121 points from 100 to 100000 Hz,
expected 121 from 200 to 200000 Hz" (``signoff sim --at range=1 model
--corner tt``). The trim helper's AC reader had learnt to expect the scaled
sweep, while the model's own filter deck still wrote the 10 kHz range's.

The model's filter deck now sweeps from the bench's scaled limits, and its
trim on the model passes fscale to the procedure. The bench then gave
0.27 % fc error at tt with range high and its 10 kHz range figures as before.
