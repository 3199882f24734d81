# Mismatch study of the LNA: sign-off's rf and dc benches on a copy of netlist/lna.spice in which
# only one device group keeps its mismatch. Written and run by mismatch_groups.py, with
# -D group=NAME naming the copy's folder under build/mismatch_study/.
include = "signoff/lna.limits.toml"
name = "lna_mismatch"

[vars]
group = "all"

[library]
cells = ["lna"]
schematic = "build/mismatch_study/$group/{cell}.spice"

[[cell]]
name = "lna"
ports = "inp inn outp outn en ibias_ota vdd vss"

# the kit's subcircuits renamed with __nomm and their mismatch switched off
[spice]
include = ["build/mismatch_study/models_nomm.spice"]

[[bench]]
name = "rf"
deck = "tests/cases/lna/rf.sp"

[[bench]]
name = "dc"
deck = "tests/cases/lna/dc.sp"

# The supply current has no sampled row of its own in the specification, so the study adds one
# to have each sample's value written to spec/values.csv.
[[spec]]
name = "idd_sample_ua"
figure = "dc.idd_ua"
max = 250
unit = "uA"
samples = 30
stretch = true
about = "supply current when enabled, with mismatch"
