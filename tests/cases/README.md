# Test cases

These inputs were written for the project's own tests.

| File | How it was made |
|---|---|
| rc_cases.sp | hand-written RC low-pass deck, fc = 10 kHz |
| rc_ac.dat, rc_tran.dat | written by `ngspice -b rc_cases.sp` (its wrdata lines) |
| rc_run_output.txt | the log of that same run, `ngspice -b rc_cases.sp > rc_run_output.txt` |
| rc_ac_garbled.dat | rc_ac.dat with one digit of line 11 replaced by the letter l |
| rc_ac_nan.dat | rc_ac.dat with one value of line 13 replaced by nan |
| rc_ac_truncated.dat | rc_ac.dat without its last line |
| empty.dat | an empty file |
| fake_ngspice.py | a stand-in simulator for the command-bench tests, which writes ideal Butterworth responses |
| noise_summary.txt | hand-written noise summary in the form of ngspice's `print all` of the noise2 plot, with shares of 36 % and 64 % |
| noise_summary_garbled.txt | noise_summary.txt with one digit of line 6 replaced by the letter O |
| noise_summary_short.txt | noise_summary.txt with M2B's total halved, so that the generators no longer add to the total |
| values_run.csv | hand-written spec/values.csv in the form that `signoff run` writes, with known worst cases |
| values_run_garbled.csv | values_run.csv with one value of line 3 broken by the letter x |
