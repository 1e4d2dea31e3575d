Drift log looked for under the wrong name
=========================================

The first cut of the datasheet's trim section read the drift bench's figures
from ``spec/drift/tt/run.log`` of the extracted run, and its test case was
written in that place. The schematic run at commit 4f532f4 showed that
``signoff run`` keeps the output of a command bench in ``command.log``, while
``run.log`` is the output of a deck's post script. The generator would have
stopped with "file not found" on every real run, since the test case sat
where the generator looked.

The generator now reads ``spec/drift/tt/command.log``, and the test case was
moved to the same name. Before the datasheet was generated, the schematic run's
drift log at 4f532f4 was read for its format (drift_pct = 17.9073, fc27_khz =
9.9353).
