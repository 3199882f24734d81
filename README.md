# Clenza

Clenza sizes the first stage of a duty-cycled wake-up receiver on SKY130 at 1.2 V and carries it
through layout and sign-off. The first block is a 433 MHz differential common-gate LNA matched to
500 ohm per side. Its sizing file, design/lna/sizing.toml, drives both the schematic netlist
(netlist/lna.spice) and the Magic layout script, so the two never disagree on a device.

## Set-up and use

Two commands do everything on a fresh machine:

    make          # virtual environment, LNA netlist, GDS, and the rf and dc benches at tt
    make test     # the above, the unit tests, and the whole sign-off of the LNA

The machine must have these tools:

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, the specification over corners and mismatch, planted faults |
| ngspice | every bench |
| Magic | the layout, from the Tcl that `clenza layout` writes |
| the sky130A PDK under `$PDK_ROOT` | models, Magic's device generators and the DRC decks |
| python3 (3.11 or newer) with venv | the `clenza` package and its tests, installed into .venv |

`make` stops with one line naming whatever is missing. `make guard-ring` runs the project's own
layout check on build/gds/lna.gds: a closed tap ring around the input pair, tied to vss. CI runs `.ci/run`, which installs the
system packages it needs, runs `make test` with an empty home folder and prints the pending list.

## Sign-off

`signoff run signoff/lna.toml` judges the LNA against the locked limits in
signoff/lna.limits.toml and signoff/corners.limits.toml. Only a last line of `SIGNOFF PASS` means
the block is signed off. `SIGNOFF OPEN` means that everything that failed stands in
signoff/pending, the one list of what is not met or not built yet, each row with its reason.

## Files

| path | contents |
|---|---|
| clenza/ | the Python package: sizing reader, netlist writer, layout generator, own checks |
| clenza/templates/ | jinja2 templates of the netlist and the dc bench |
| design/lna/sizing.toml | the LNA's sizing, hand-written for the first cut |
| netlist/lna.spice | the schematic that `clenza netlist` writes from the sizing |
| tests/cases/lna/ | the rf and dc benches, and the input-device study in study/ |
| tests/cases/models/ | decks that show how ngspice treats the kit's resistors |
| tests/faults/ | deliberate test bug patches for the planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the LNA datasheet and input-device study (lna.md) and the design review table (design_review.rst) |
