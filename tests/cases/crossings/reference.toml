include = "signoff/none.limits.toml"

[library]
cells = ["pass_stage"]
schematic = "build/{cell}.spice"

[[bench]]
name = "leak"
deck = "benches/leak.sp"

[[bench]]
name = "loop"
deck = "benches/loop.sp"
post = "python3 benches/margins.py loop.txt"

[[bench]]
name = "dc"
deck = "benches/dc.sp"
