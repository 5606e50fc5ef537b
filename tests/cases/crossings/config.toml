name = "crossings-case"
kind = "models"
kit = "sky130"

[models]
no_liberty = "a test case"

[[corner]]
name = "cold"
process = "ss"
vdd = 1.62
temp = -20

[[corner]]
name = "hot"
process = "ff"
vdd = 1.98
temp = 85
res = "high"
cap = "high"

[library]
cells = ["pass_stage"]
schematic = "build/{cell}.spice"

[[bench]]
name = "loop"
deck = "benches/loop.sp"
post = "python3 benches/margins.py loop.txt"

[[bench]]
name = "leak"
deck = "benches/leak.sp"

[[spec]]
name = "margin"
about = "Loop phase margin at 0 and 10 mA"
figure = "loop.phase_margin_deg"
min = 45
unit = "deg"
at = {iload = [0, 0.01]}

[[spec]]
name = "leakage"
about = "Pass device leakage"
figure = "leak.pass_leak_ua"
max = 1
unit = "uA"

[[spec]]
name = "ratio"
about = "Bias ratio"
figure = "start.bias_ratio"
min = 0.95
stretch = true

[[spec]]
name = "code"
about = "Trim code"
figure = "trim.trim_code"
unit = "code"
stretch = true
