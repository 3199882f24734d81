# One-sigma gate offsets on one device of the LNA at a time: sign-off's rf and dc benches on a copy
# of netlist/lna.spice that mismatch_shifts.py writes, with -D run=NAME naming its folder.
include = "signoff/lna.limits.toml"
name = "lna_shifts"

[vars]
run = "nominal"

[library]
cells = ["lna"]
schematic = "build/mismatch_shifts/$run/{cell}.spice"

[[cell]]
name = "lna"
ports = "inp inn outp outn en ibias_ota vdd vss"

[[bench]]
name = "rf"
deck = "tests/cases/lna/rf.sp"

[[bench]]
name = "dc"
deck = "tests/cases/lna/dc.sp"
