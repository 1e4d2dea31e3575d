Curves stopped when the model picked a check code
=================================================

``make plots`` stopped at its second plot with "model_check.csv: 3 rows,
expected codes 0, 16, 31 and the picked code". After the headroom fix the
six-tone trim on the model picks code 16 at tt, one of the three check
codes. The model bench wrote each code of its check once, so the picked
code had no row of its own, and scripts/plots.py, which reads the picked
code from the last row, refused the file.

The model bench now writes the three check codes and then the picked code as
the last row, also where it repeats a check code. tests/test_plots.py reads
such a file (tests/cases/plots_model_check_picked_16.csv). The model bench was
run again for the curves (``signoff sim -j 1 --samples 0 signoff/novagm.toml
model --corner tt`` through scripts/plots.py at commit 578b50f), and the
figures that it prints did not change.
