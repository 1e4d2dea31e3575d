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
| fake_ngspice.py | a stand-in simulator for the command-bench tests, which writes ideal Butterworth responses over the deck's AC sweep, with fc doubled at range = 1 (mode sweep_10k keeps the sweep at 100 Hz to 100 kHz) |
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
| model_block_output.txt | hand-written text in the form of the model bench's block deck, code 16 only, with round values (Gm 1 uS, output conductance 10 pS, 5.7 degrees at 100 kHz) and switched sections of two and one units of model_passives_cells.spice (9.6256 and 4.8128 pF) |
| model_block_garbled_output.txt | model_block_output.txt with one digit of line 11 replaced by the letter l |
| model_block_short_output.txt | model_block_output.txt without its cout_code16 line |
| model_block_no_section_output.txt | model_block_output.txt without its cs_out line |
| model_passives_ladder.spice | hand-written ladder with the project's ten units, pairs of 40 um cap_cmim squares (four on node 1, four on node 2 as two with m=2, two on node 3) and five range_switch units (two, two and one), so that every node halves in the 20 kHz range |
| model_passives_cells.spice | hand-written leaf cells: an empty gm_cell and a range_switch of two 40 um squares behind transmission gates |
| model_passives_ladder_garbled.spice | model_passives_ladder.spice with the w of XC1C broken by the letter O |
| model_passives_ladder_unknown_node.spice | model_passives_ladder.spice with xsw2b moved to a node n4 that no unit drives |
| model_passives_cells_missing.spice | model_passives_cells.spice without range_switch |
| novagm_place.sch | hand-written sheet that places the novagm symbol with wires to labelled pins |
| novagm_place_garbled.sym | hand-written symbol with a pin without direction (b) and one with dir=input (c) |
| datasheet_limits.toml, datasheet_config.toml | hand-written configuration with three corners and the model rows |
| datasheet_schematic/, datasheet_extracted/ | hand-written values.csv and report.json with known worst cases: m3_headroom has no value on the extracted view, and model_reach_high misses at ff_hot |
| datasheet_values_garbled.csv | the extracted values with one digit of line 18 replaced by the letter l |
| datasheet_values_unknown_place.csv | the extracted values with one place changed to ss_cool |
| datasheet_drift_output.txt | hand-written output in the form of the drift bench's at tt, which the tests place in a copy of datasheet_extracted/ as spec/drift/tt/command.log, trimmed at 27 C to 10 kHz, +18 % at -20 C and -16.5 % at 85 C |
| datasheet_drift_garbled.txt | that output with the last digit of fc_hot_khz replaced by the letter l |
| plots_cases.sp | hand-written RC deck with its pole at 10 kHz and a 1 kohm source |
| plots_response.dat, plots_noise.dat, plots_wakeup.dat | written by `ngspice -b plots_cases.sp` |
| plots_codes_run_output.txt | hand-written text in the form of the codes bench's log, with fc = 5 x 1.04^code |
| plots_codes_run_garbled_output.txt | plots_codes_run_output.txt with code 7's value broken by the letter l |
| plots_codes_run_short_output.txt | plots_codes_run_output.txt without code 17 |
| plots_model_codes.csv | in the form of the model bench's model_codes.csv, with fc = 5.1 x 1.04^code |
| plots_model_codes_garbled.csv | plots_model_codes.csv with one field of row 12 broken by the letter x |
| plots_model_check.csv | in the form of model_check.csv: codes 0, 16, 31 and a picked code 17 |
| plots_model_check_picked_16.csv | plots_model_check.csv with the picked code 16, written again as the last row |
| plots_model_noise.csv | in the form of model_noise.csv: 1000 nV/rtHz x sqrt(1 + 1000/f) |
| plots_model_noise_nan.csv | plots_model_noise.csv with one value replaced by nan |
| margin_two_pole.sp | hand-written deck whose control block writes a loop gain of 1000 with poles at 10 kHz and 10 MHz (margin 51.90 degrees by hand) and runs benches/margin.ctl on it |
| margin_reversed.sp | the same loop gain with its sign reversed, the sign of positive feedback |
| margin_low_gain.sp | hand-written loop gain of 0.5 with a pole at 10 kHz, below 1 from the lowest frequency |
| margin_no_crossing.sp | hand-written loop gain of 10000 with a pole at 1 MHz, still 10 at the top of the sweep |
| margin_peak.sp | hand-written loop gain with a resonant peak at 4 MHz, three unity crossings with the smallest margin (40 degrees) at the last |
| margin_notch.sp | hand-written loop gain with a notch at 4 MHz, three unity crossings with the smallest margin (35 degrees) at the first |
| margin_missing.sp | a deck that runs margin.ctl with no loop vector |
| margin_runs_worst_first.sp, margin_runs_worst_last.sp | two hand-written two-pole loop gains (second pole at 10 MHz and at 100 MHz) through margin.ctl in both orders |
| margin_runs_void.sp | three loop gains through margin.ctl, the second with the sign of positive feedback |
| tian_rc_loop.sp | hand-written loop of two ideal VCCS stages with R and C loads, broken by the cmfb bench's probe pair and read by benches/loopgain.ctl, loop gain 1000 with poles at 10 kHz and 10 MHz |
| tian_rc_loop_reversed.sp | tian_rc_loop.sp with its second stage reversed, so that the loop has positive feedback |
| headroom_twin.sp | hand-written deck: a lone kit PMOS and NMOS inside a cell, each with a twin from benches/twins.spice, at three gate and four drain voltages |
| headroom_twin_missing_net.sp | hand-written deck whose twin senses a misspelled net of the cell |
| headroom_cell.spice | hand-written gm_cell stack in the form of the extraction: M4, M1 and M2 in two parts, MG6 in four, drain and source in either order, one dummy |
| headroom_cell_schematic.spice | the stack devices of gm_cell's schematic netlist (build/xschem/gm_cell.spice), one part each |
| headroom_cell_short.spice | headroom_cell.spice without M3B |
| headroom_cell_mixed.spice | headroom_cell.spice with one part of M2A at 1.2 um |
| headroom_case.txt | hand-written case file in the form of the headroom deck's print, with round margins (M3B 0.25 V, M2B triode 0.06 V) and currents that balance with MG6 in two parts |
| headroom_case_garbled.txt | headroom_case.txt with one digit of line 7 replaced by the letter l |
| headroom_case_short.txt | headroom_case.txt without its line 19 (M3B's vdss) |
| wakeup_bands_cases.sp | hand-written deck of PWL nets after an enable at 5 us (one back in its band for good 13 us after enable, one that leaves its band for good, one that never reaches it), run by tests/test_wakeup_bands.py through benches/wakeup_bands.ctl |
| findcode_cases.sp | hand-written deck of an ideal third-order Butterworth LC ladder, fc = (1 + range) x shift x 5.7 kHz x (17.3/5.7)^(code/31), run through benches/findcode.ctl with 10 kHz 0.2 codes below code 21, in both ranges, 0.3 codes above code 3, and with 20 kHz near code 16 at range = 0 |
| findcode_no_scale.sp | the same ladder at range = 0 without .csparam, so that findcode.ctl has no fscale |
