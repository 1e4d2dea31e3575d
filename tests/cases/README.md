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
| pex_chain_devices.txt | hand-written lines in the form of Magic's device records (not an extraction): a chain of four rhigh stripes a-n1-n2-n3-c with bodies b1 to b4, and one nmos |
| pex_chain_netlist.spice | hand-written ext2spice netlist of that chain, with body capacitors of 4 fF and 1 fF and a FLOATING mark |
| pex_chain_netlist_garbled.spice | pex_chain_netlist.spice with the value of C2 broken by the letter l |
| pex_chain_devices_garbled.txt | pex_chain_devices.txt with one end of the first stripe left out |
| pex_schematic.spice, pex_schematic_more.spice | hand-written .subckt lines with the pins in another order, and with one pin more |
| model_block_output.txt | hand-written text in the form of the model bench's block deck, code 16 only, with round values (Gm 1 uS, output conductance 10 pS, 5.7 degrees at 100 kHz) |
| model_block_garbled_output.txt | model_block_output.txt with one digit of line 11 replaced by the letter l |
| model_block_short_output.txt | model_block_output.txt without its cout_code16 line |
| novagm_place.sch | hand-written sheet that places the novagm symbol with wires to labelled pins |
| novagm_place_garbled.sym | hand-written symbol with a pin without direction (b) and one with dir=input (c) |
| plot_schematic_small.sch, plot_schematic_orientations.sch | hand-written sheets for the schematic renderer: a few devices, and one device in every rotation and flip |
| plot_schematic_missing_symbol.sch | a sheet that names a symbol that does not exist |
| plot_schematic_garbled.sch | a sheet with a broken record line |
| datasheet_limits.toml, datasheet_config.toml | hand-written configuration with three corners and the model rows |
| datasheet_schematic/, datasheet_extracted/ | hand-written values.csv and report.json with known worst cases: m3_headroom has no value on the extracted view, and model_reach_high misses at ff_hot |
| datasheet_values_garbled.csv | the extracted values with one digit of line 18 replaced by the letter l |
| datasheet_values_unknown_place.csv | the extracted values with one place changed to ss_cool |
| plots_cases.sp | hand-written RC deck with its pole at 10 kHz and a 1 kohm source |
| plots_response.dat, plots_noise.dat, plots_wakeup.dat | written by `ngspice -b plots_cases.sp` |
| plots_codes_run_output.txt | hand-written text in the form of the codes bench's log, with fc = 5 x 1.04^code |
| plots_codes_run_garbled_output.txt | plots_codes_run_output.txt with code 7's value broken by the letter l |
| plots_codes_run_short_output.txt | plots_codes_run_output.txt without code 17 |
| plots_model_codes.csv | in the form of the model bench's model_codes.csv, with fc = 5.1 x 1.04^code |
| plots_model_codes_garbled.csv | plots_model_codes.csv with one field of row 12 broken by the letter x |
| plots_model_check.csv | in the form of model_check.csv: codes 0, 16, 31 and a picked code 17 |
| plots_model_noise.csv | in the form of model_noise.csv: 1000 nV/rtHz x sqrt(1 + 1000/f) |
| plots_model_noise_nan.csv | plots_model_noise.csv with one value replaced by nan |
| wakeup_bands_cases.sp | hand-written deck of PWL nets after an enable at 5 us (one back in its band for good 13 us after enable, one that leaves its band for good, one that never reaches it), run by tests/test_wakeup_bands.py through benches/wakeup_bands.ctl |
