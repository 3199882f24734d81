# Clenza

Clenza sizes the first stage of a duty-cycled wake-up receiver on SKY130 at 1.2 V and carries it
through layout and sign-off. The first block is a 433 MHz differential common-gate LNA matched to
500 ohm per side. Its sizing file, design/lna/sizing.toml, drives both the schematic netlist
(netlist/lna.spice) and the Magic layout script, so the two never disagree on a device.

## Set-up and use

Two commands do everything on a fresh machine:

    make          # virtual environment, corner tables, LNA netlist, GDS, and the rf and dc benches at tt
    make test     # the above, the unit tests, and the whole sign-off of the LNA

The machine must have these tools:

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, the specification over corners and mismatch, planted faults |
| ngspice | every bench |
| Magic | the layout, from the Tcl that `clenza layout` writes |
| the sky130A PDK under `$PDK_ROOT` | models, Magic's device generators and the DRC decks |
| python3 (3.11 or newer) with venv | the `clenza` package and its tests, installed into .venv |

The Python packages come from PyPI into .venv. ngspice runs go through spicelib, with the
compatibility mode set to hsa as in the kit's own spinit and in sign-off (spicelib's default is
kiltpsa).

`make` stops with one line naming whatever is missing. Two own layout checks run on
build/gds/lna.gds: `make guard-ring` finds a closed tap ring around the input pair, tied to vss,
and `make antenna` runs Magic's antenna check with the kit's rules, which sign-off does not run.
CI runs `.ci/run`, which installs the system packages it needs, runs `make test` (with both
checks) with an empty home folder and PDK_ROOT from the machine, and prints the pending list.

## Tables and probes

`make tables` (`clenza tables`) sweeps nfet_01v8_lvt, pfet_01v8_lvt and pfet_01v8 at every corner
of signoff/corners.limits.toml and writes build/tables/CORNER/DEVICE.npz, with the channel noise
from which gamma and alpha follow. Its unit is two fingers of the widest role's finger width, and
every other finger width of the sizing gets a table of its own (DEVICE_fW.npz), because the kit's
current per um moves with the finger width (8 % between 3 and 4 um fingers of nfet_01v8_lvt). The
start-up branch and the enable inverter, which the LNA model leaves out, get none. The build runs
one single-threaded ngspice process per table, corner and length, two at a time, in its own
folder under build/tables/runs. The same build measures, in one more deck per corner, the passives that the tables do not
hold: each res_high_po and res_xhigh_po width's resistance and capacitance to its body, the
diffusion resistor res_generic_nd's resistance and its capacitance to body against the reverse
voltage at three widths, the MIM
capacitor, and the transistors' junction capacitance per area and perimeter
(build/tables/CORNER/passives.json; `python -m clenza.passives` remakes only these). A failed build
leaves the previous tables in place and its runs in build/tables.failed. The tables document says
what the tables show.

`clenza predict [SIZING]` prints the model's figures of a sizing at every corner of the locked
corner file: S11 and gain differentially and for each half, Re(Zin), NF with its named noise
terms, Idd, the current sunk at ibias_ota and the least saturation margin with the device that
sets it. The model (clenza/lna) solves the whole block's operating point on the tables, bias
generator and header included, and the rf bench's circuit by nodal analysis at the three band
points. `python -m clenza.lna.confirm` runs the rf and dc benches on the schematic through
`signoff sim signoff/lna.toml rf dc --schematic --samples 0` and prints each figure of the model
beside ngspice's. tests/test_predict.py holds every one of those figures at the four locked
corners twice: to the prediction rows (NF 0.5 dB, gain 1 dB, Re(Zin) 10 %, and the sizer's whole
guard where a figure has no row of its own: S11 3 dB, Idd 10 %, the ibias_ota current 5 % and the
margin 20 mV), and to half the sizer's guard (NF 0.12 dB, S11 1.5 dB, gain 0.5 dB, Idd 5 %, the
ibias_ota current 2.5 %, the margin 10 mV). The dc bench prints each core device's margin, so the
test also holds the role of the device that sets the least margin. It also holds the noise terms
at ss_hot to ngspice's own per-device noise, which `python -m clenza.lna.reference CORNER` reads
from the same bench run through clenza's own ngspice runner with the corner sections that
sign-off loads. The planted fault drop_gamma_alpha removes the input pair's noise from a copy of
the model, and the prediction test, called through `signoff sim` from inside `signoff run`, fails
on that copy. The LNA document (Model) shows predicted beside simulated figures.

`clenza predict --layout extracted` adds the layout's parasitics from the netlist that `signoff
extract` writes (`--extraction`, build/extracted/lna.spice by default): the wiring capacitance per
node pair and the series resistance of the input, gate and output paths. `clenza predict --layout
estimate` adds the per-slice estimate in design/lna/layout_estimate.toml instead, for a sizing that
has no layout yet. `make estimate` fits that file to the LNA's own extraction with `clenza
estimate`, and the model refuses an estimate fitted to another version of the layout generator.
`make second` draws and extracts a held-out sizing with twelve slices a side
(tests/cases/lna/estimate/sizing.toml) against which the estimate is checked.
`make rbias_nd` draws and extracts tests/cases/lna/rbias_nd/sizing.toml, the LNA with its bias
resistor rbias as the n+ diffusion resistor res_generic_nd (1 um by 132.2 um). The layout draws it
as it draws the poly resistors, straight and in a p-tap ring of its own, through Magic's generator.
A straight one keeps the block within the area row even at 200 um, the longest that the sizing
allows. `signoff run tests/cases/lna/rbias_nd/rbias_nd.toml --only drawn` checks its DRC, LVS and
extraction.

The enable bench (tests/cases/lna/enable.sp, bench `enable` in signoff/lna.toml) reads the turn-on
that the specification's ton row limits. The block starts from its disabled operating point, en
rises with a 10 ns edge, and a 1 mV tone a side at 433.92 MHz runs throughout. The deck reads the
gain from the input pins to the output pins in every tone period of a 3 us window after the edge
and prints ton_us, the end of the last period more than 1 dB from the ac gain with en high. When
the window's last 128 periods lie more than 0.2 dB from that gain, it prints no ton, so the row
fails. `python -m clenza.lna.enable [--corner C]` runs the bench through `signoff sim`, runs the
same deck again with its waveform written, and reads ton a second way, from the output's peaks in
each period. tests/test_enable.py runs the deck on stand-in blocks whose turn-on follows by hand,
and tests/test_enable_second.py holds the bench to the peaks at ss_hot on the schematic.

`clenza predict` also prints the mismatch spread at tt: each element's sigma from the kit's own
mismatch terms (read from the combined library under $PDK_ROOT), the sigmas of Idd, each half's
gain and S11 and their common part and difference, each with its three largest contributors, and
the share of each device group. An element whose kit model has no mismatch term is printed with
zero sigma. `clenza mismatch SIZING --values CSV [--dc-runs FOLDER] [--layout estimate]` holds
those sigmas within 25 % of sampled ones, and `make mismatch` (part of `make test`) runs it twice:
against sign-off's 30 samples on the extraction with the layout estimate, and against 30 samples of
the rf and dc benches on the schematic without it. A miss that signoff/pending lists as
clenza:misses:mismatch_NETLIST_FIGURE is printed and passes. tests/cases/lna/study/mismatch_groups.py
runs the same samples with the kit's mismatch kept on one device group at a time, and
startup_phases.py times the bias loop, the tail reference, the gate bias and the input nodes after
the enable edge.

`clenza probe DEVICE L W NF` runs one operating point of exactly that instance (W the total width,
as the netlist writes it) at every corner and prints whether ngspice accepts it, with ngspice's
own message where it refuses. It exits 1 when any corner refuses.

## Sign-off

`signoff run signoff/lna.toml` judges the LNA against the locked limits in
signoff/lna.limits.toml and signoff/corners.limits.toml. Only a last line of `SIGNOFF PASS` means
the block is signed off. `SIGNOFF OPEN` means that everything that failed stands in
signoff/pending, the one list of what is not met or not built yet, each row with its reason.

## Files

| path | contents |
|---|---|
| clenza/ | the Python package: corners, ngspice runner, tables, passives, probes, noise equations, sizing reader, stacked slices, netlist writer, layout generator, own checks (guard ring, antennas) |
| clenza/lna/ | the LNA model: circuit from the netlist writer, operating point, small-signal network and noise terms, ngspice reference, the extraction's parasitics, the per-slice layout estimate, and its figures beside the rf and dc benches (confirm); the second reading of the enable bench's turn-on (enable) |
| clenza/templates/ | jinja2 templates of the netlist (nfet pair, and the pfet variant that is not drawn), the dc bench, the table deck and the passives deck |
| design/lna/sizing.toml | the LNA's sizing, hand-written for the first cut |
| design/lna/layout_estimate.toml | the per-slice layout estimate, generated by `make estimate` |
| netlist/lna.spice | the schematic that `clenza netlist` writes from the sizing |
| tests/cases/lna/ | the rf, dc, enable and iip3 benches, the one-tone deck that checks iip3, and the input-device and iip3 studies in study/ |
| tests/cases/models/ | decks that show how ngspice treats the kit's resistors |
| tests/cases/tables/ | decks of the second measurement of the tables' noise and conductances |
| bench/ | the timing of the whole table build and of the model, and the layout predictions beside the extracted bench |
| tests/faults/ | deliberate test bug patches for the planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the LNA datasheet and input-device study (lna.md), what the tables show (tables.md, with plots in tables/) and the design review table (design_review.rst) |
