# The rf and dc benches on the schematic of the sizing that the model cannot solve at ss_hot.
include = "signoff/lna.limits.toml"

[library]
cells = ["lna"]
layout = "build/op_miss/{cell}.gds"
schematic = "build/op_miss/{cell}.spice"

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
