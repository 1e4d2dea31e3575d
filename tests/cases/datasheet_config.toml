# Hand-written configuration for the datasheet tests, in the form of signoff/novagm.toml
include = "tests/cases/datasheet_limits.toml"
name = "case-$view"

[vars]
view = "extracted"

[[spec]]
name = "model_fc_trimmed"
figure = "model.fc_trimmed_khz"
unit = "kHz"
about = "Model fc at the code that the trim procedure picks on the model"

[[spec]]
name = "model_passband_gain"
figure = "model.gain_1k_db"
unit = "dB"
about = "Model passband gain at 1 kHz"

[[spec]]
name = "model_noise"
figure = "model.vn_uv"
unit = "uV"
about = "Model input-referred noise from 100 Hz to 10 kHz"

[[spec]]
name = "model_reach_low"
figure = "model_codes.fc_code0_khz"
unit = "kHz"
about = "Model fc at the lowest code"

[[spec]]
name = "model_reach_high"
figure = "model_codes.fc_code31_khz"
min = 12.5
unit = "kHz"
about = "Model fc at the highest code"

[[spec]]
name = "m3_headroom"
figure = "headroom.m3_high_side_margin_v"
min = 0.0
unit = "V"
about = "M3B's margin at the output peak"

[[spec]]
name = "range20_fc_trimmed"
figure = "trim.fc_khz"
min = 19.4
max = 20.6
unit = "kHz"
at = {range = 1}
about = "20 kHz range: fc after trim"

[[spec]]
name = "range_pd_current"
figure = "pd_current.ipd_na"
max = 200.0
unit = "nA"
at = {range = [0, 0.5, 1]}
about = "Power-down current at three levels of the range pin"
