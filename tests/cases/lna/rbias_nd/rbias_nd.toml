# Drawn checks of the sizing with the n+ diffusion bias resistor, built by `make rbias_nd`.
include = "signoff/lna.limits.toml"

[library]
cells = ["lna"]
layout = "build/rbias_nd/gds/{cell}.gds"
schematic = "build/rbias_nd/{cell}.spice"

[[cell]]
name = "lna"
ports = "inp inn outp outn en ibias_ota vdd vss"
parasitics = "rc"

[[bench]]
name = "rf"
deck = "tests/cases/lna/rf.sp"

[[bench]]
name = "dc"
deck = "tests/cases/lna/dc.sp"
