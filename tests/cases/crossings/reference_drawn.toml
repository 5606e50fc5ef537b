include = "signoff/none.limits.toml"

[library]
cells = ["pass_stage", "ffrc_core"]
schematic = "build/{cell}.spice"

[[bench]]
name = "leak"
deck = "benches/leak.sp"

[[bench]]
name = "loop"
deck = "benches/loop.sp"
post = "python3 benches/margins.py loop_other.txt"

[[bench]]
name = "dc"
deck = "benches/dc.sp"
