# Drawn checks and the rf bench of the held-out second sizing, built by `make second`.
include = "signoff/lna.limits.toml"

[library]
cells = ["lna"]
layout = "build/second/gds/{cell}.gds"
schematic = "build/second/{cell}.spice"

[[cell]]
name = "lna"
ports = "inp inn outp outn en ibias_ota vdd vss"
parasitics = "rc"

[[bench]]
name = "rf"
deck = "tests/cases/lna/rf.sp"
