# Start-up phases of the LNA on the schematic: the deck startup.sp at the corners that
# startup_phases.py names, beside sign-off's enable bench.
include = "signoff/lna.limits.toml"
name = "lna_startup"

[library]
cells = ["lna"]
schematic = "netlist/{cell}.spice"

[[cell]]
name = "lna"
ports = "inp inn outp outn en ibias_ota vdd vss"

[[bench]]
name = "startup"
deck = "tests/cases/lna/study/startup.sp"

[[bench]]
name = "enable"
deck = "tests/cases/lna/enable.sp"

# sign-off's crossings, as signoff/lna.toml names them
[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.14
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_hot_low_vdd"
process = "ff"
vdd = 1.14
temp = 85
res = "low"
cap = "low"

[[corner]]
name = "ss_hot_res_low"
process = "ss"
vdd = 1.14
temp = 85
res = "low"
cap = "low"

[[corner]]
name = "ff_cold_res_high"
process = "ff"
vdd = 1.26
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_hot_res_high"
process = "ff"
vdd = 1.26
temp = 85
res = "high"
cap = "high"
