# corners and two rows of a small specification
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.62
temp = -20
res = "high"
cap = "high"

[[corner]]
name = "fast"
process = "ff"
vdd = 1.98
temp = 85
res = "low"
cap = "low"

[[spec]]
name = "rejection"
about = "Rejection at 1 MHz and 10 mA"
figure = "trim.psrr_1meg_db"
min = 40
unit = "dB"

[[spec]]
name = "model_agreement"
about = "Model rejection against the transistors"
figure = "model.psrr_error_db"
max = 3
unit = "dB"
