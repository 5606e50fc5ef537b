include = "tests/cases/characteristics/limits.toml"
name = "case"

[[spec]]
name = "error"
about = "Output error with no trim"
figure = "dc.vout_error_mv"
max = 30
unit = "mV"

[[spec]]
name = "margin"
about = "Phase margin at 0 and 10 mA"
figure = "loop.phase_margin_deg"
min = 45
unit = "deg"
at = {iload = [0, 0.01]}

[[spec]]
name = "bias"
about = "Bias current after a ramp, over its operating point"
figure = "start.bias_ratio"
min = 0.95
at = {ramp = [1e-6, 1e-3]}

[[spec]]
name = "dropout"
about = "Dropout at 10 mA"
figure = "dropout.dropout_mv"
max = 300
unit = "mV"
corners = ["slow"]

[[spec]]
name = "iq"
about = "Quiescent current at no load"
figure = "iq.iq_ua"
max = 200
unit = "uA"
corners = ["tt"]

[[spec]]
name = "error_mismatch"
about = "Output error, every mismatch sample"
figure = "dc.vout_error_mv"
max = 30
unit = "mV"
samples = 3
corners = ["tt"]
